* DRIFT FIGURES FROM drift_out AND drift_supply
* Outputs at 27, 0 and 70 C with the code held. The residual is (OUT - VDD/2)/30 as in the calibration
* bench. A point unread, or one whose supply is not the corner's, prints no figure.
let drift_read = 0
if length(drift_out) = 3
  if vecmin(drift_out) > 0
    if vecmin(drift_supply) > 0.5
      if vecmax(drift_supply) - vecmin(drift_supply) < 1e-3
        let drift_read = 1
      end
    end
  end
end

if drift_read = 1
  let drift_residual = (drift_out - drift_supply / 2) / 30 * 1e3
  let vos_27c_mv = drift_residual[0]
  let vos_0c_mv = drift_residual[1]
  let vos_70c_mv = drift_residual[2]
  let drift_uv_per_c = (vos_70c_mv - vos_0c_mv) / 70 * 1e3
  echo "vos_27c_mv = $&vos_27c_mv"
  echo "vos_0c_mv = $&vos_0c_mv"
  echo "vos_70c_mv = $&vos_70c_mv"
  echo "drift_uv_per_c = $&drift_uv_per_c"
else
  echo "drift: an output or the supply unread, no drift figure"
end
