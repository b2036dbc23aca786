* DAC END FIGURES FROM vsupply, vmid, vref_code0, vref_code127
* Every value must be read and in range, code 127 above code 0, or no figure is printed. The ends are
* also given scaled to 1.2 V, since the DAC is ratiometric and the specification states its span there.
let ends_ok = 0
if vsupply > 0.5
  if vmid > 0
    if vref_code0 > 0
      if vref_code127 > vref_code0
        if vref_code127 < vsupply
          let ends_ok = 1
        end
      end
    end
  end
end

if ends_ok = 1
  let v_code0_mv = vref_code0 * 1e3
  let v_code127_mv = vref_code127 * 1e3
  let v_code0_1v2_mv = vref_code0 * 1.2 / vsupply * 1e3
  let v_code127_1v2_mv = vref_code127 * 1.2 / vsupply * 1e3
  let mid_err_pct = (vmid / (vsupply * (0.5 + 1 / 320)) - 1) * 100
  echo "v_code0_mv = $&v_code0_mv"
  echo "v_code127_mv = $&v_code127_mv"
  echo "v_code0_1v2_mv = $&v_code0_1v2_mv"
  echo "v_code127_1v2_mv = $&v_code127_1v2_mv"
  echo "mid_err_pct = $&mid_err_pct"
else
  echo "dac ends: a value unread or out of range, no figure"
end
