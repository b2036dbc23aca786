* HEADROOM AT THREE DC INPUTS
* Needs the DC sources vsig_p and vsig_n on the bridge's lower arms, nodes vdd and out, and the core's
* xdda.ss, xdda.sf, xdda.x and xdda.y; runs after the trim search, with the code held. No strain, then
* +9 and -9 mV between INP and INN (full-scale strain). A node left unread keeps its value from before,
* which no window below accepts.
setplot const
let dc_inputs = vector(3) * 0
let dc_inputs[1] = 9e-3
let dc_inputs[2] = -9e-3
let node_supply = vector(3) * 0 - 1
let node_out = vector(3) * 0 - 1e3
let node_ss = vector(3) * 0 - 1e3
let node_sf = vector(3) * 0 - 1e3
let node_x = vector(3) * 0 - 1e3
let node_y = vector(3) * 0 - 1e3
let point = 0
repeat 3
  let level_p = dc_inputs[point]
  let level_n = -dc_inputs[point]
  alter vsig_p dc = $&level_p
  alter vsig_n dc = $&level_n
  op
  let const.node_supply[const.point] = v(vdd)
  let const.node_out[const.point] = v(out)
  let const.node_ss[const.point] = v(xdda.ss)
  let const.node_sf[const.point] = v(xdda.sf)
  let const.node_x[const.point] = v(xdda.x)
  let const.node_y[const.point] = v(xdda.y)
  setplot const
  destroy all
  let point = point + 1
end
alter vsig_p dc = 0
alter vsig_n dc = 0

let points_read = 0
if vecmin(node_supply) > 0.5
  if vecmin(node_out) > -1
    if vecmin(node_ss) > -1
      if vecmin(node_sf) > -1
        if vecmin(node_x) > -1
          if vecmin(node_y) > -1
            let points_read = 3
          end
        end
      end
    end
  end
end

if points_read = 3
  let vsd_tail_sense = node_supply - node_ss
  let vsd_tail_feedback = node_supply - node_sf
  let vsd_fb_x = node_sf - node_x
  let vsd_fb_y = node_sf - node_y
  let vsd_fb = 1000 * (vsd_fb_x + vsd_fb_y - abs(vsd_fb_x - vsd_fb_y)) / 2
  let vsd_tail = 1000 * (vsd_tail_sense + vsd_tail_feedback - abs(vsd_tail_sense - vsd_tail_feedback)) / 2
  let vout_op_v = node_out[0]
  let vout_plus_v = node_out[1]
  let vout_minus_v = node_out[2]
  let y_minus_x_mv = 1000 * (node_y[0] - node_x[0])
  let vsd_fb_zero_mv = vsd_fb[0]
  let vsd_fb_plus_mv = vsd_fb[1]
  let vsd_fb_minus_mv = vsd_fb[2]
  let vsd_fb_min_mv = vecmin(vsd_fb)
  let vsd_tail_zero_mv = vsd_tail[0]
  let vsd_tail_plus_mv = vsd_tail[1]
  let vsd_tail_minus_mv = vsd_tail[2]
  let vsd_tail_min_mv = vecmin(vsd_tail)
  echo "vout_op_v = $&vout_op_v"
  echo "vout_plus_v = $&vout_plus_v"
  echo "vout_minus_v = $&vout_minus_v"
  echo "y_minus_x_mv = $&y_minus_x_mv"
  echo "vsd_fb_zero_mv = $&vsd_fb_zero_mv"
  echo "vsd_fb_plus_mv = $&vsd_fb_plus_mv"
  echo "vsd_fb_minus_mv = $&vsd_fb_minus_mv"
  echo "vsd_fb_min_mv = $&vsd_fb_min_mv"
  echo "vsd_tail_zero_mv = $&vsd_tail_zero_mv"
  echo "vsd_tail_plus_mv = $&vsd_tail_plus_mv"
  echo "vsd_tail_minus_mv = $&vsd_tail_minus_mv"
  echo "vsd_tail_min_mv = $&vsd_tail_min_mv"
else
  echo "headroom: a node or an operating point unread, no headroom figure"
end
