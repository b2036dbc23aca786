* DAC FIGURES FROM vref, vsupply, vmid
* Each check must pass outright, so a missing or short vector leaves dac_ok at 0 and prints no figure.
let dac_ok = 0
let dac_checks = 0
if length(vref) = 128
  let dac_checks = dac_checks + 1
end
if vsupply > 0.5
  let dac_checks = dac_checks + 1
end
if vmid > 0
  let dac_checks = dac_checks + 1
end
if dac_checks = 3
  if vecmin(vref) > 0
    if vecmax(vref) < vsupply
      let dac_ok = 1
    end
  end
end

if dac_ok = 1
  let lsb = 0.25e-3 * vsupply / 1.2
  let dac_steps = (vref[1,127] - vref[0,126]) / lsb
  let dnl_lsb = vecmax(abs(dac_steps - 1))
  let v_code0_mv = vref[0] * 1e3
  let v_code127_mv = vref[127] * 1e3
  let mid_err_pct = (vmid / (vsupply * (0.5 + 1 / 320)) - 1) * 100
  echo "v_code0_mv = $&v_code0_mv"
  echo "v_code127_mv = $&v_code127_mv"
  echo "dnl_lsb = $&dnl_lsb"
  echo "mid_err_pct = $&mid_err_pct"
else
  echo "dac figures: vref, vsupply or vmid missing or out of range, no figure"
end
