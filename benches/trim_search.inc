* TRIM SEARCH
* The calibration's successive approximation, one operating point a bit: from bit 6 down, the trial bit
* is kept while OUT rests below MID (the comparator's Q = 0). Needs the sources of code_pins.inc, nodes
* vdd and out, and the MID tap's node in the variable trim_mid_node. signoff keeps the mismatch draw
* across alter and op. The pins are left at the code found; trim_ok is 1 only when every step was read.
* An unread step keeps the values set before it, which lie outside every window below.
setplot const
let trim_ok = 0
let trim_code = 0
let trim_weight = 64
let trim_trial = 0
let trim_supply = -1
let trim_out = -1e3
let trim_mid = -1e3
let trim_read_supply = -1

* SUPPLY
op
let const.trim_supply = v(vdd)
setplot const
destroy all

if trim_supply > 0.5
  let trim_ok = 1
else
  echo "trim search: no supply read"
end

* BITS 6 TO 0
if trim_ok = 1
  repeat 7
    let trim_trial = trim_code + trim_weight
    let trim_rest = trim_trial
    foreach trim_bit 0 1 2 3 4 5 6
      let trim_level = trim_supply * (trim_rest - 2 * floor(trim_rest / 2))
      alter vd$trim_bit dc = $&trim_level
      let trim_rest = floor(trim_rest / 2)
    end

    let trim_out = -1e3
    let trim_mid = -1e3
    let trim_read_supply = -1
    op
    let const.trim_read_supply = v(vdd)
    let const.trim_out = v(out)
    let const.trim_mid = v($trim_mid_node)
    setplot const
    destroy all

    * DECISION
    let trim_valid = 0
    if abs(trim_read_supply - trim_supply) < 0.01 * trim_supply
      if abs(trim_mid - trim_supply / 2) < 0.25 * trim_supply
        if abs(trim_out - trim_supply / 2) < 0.6 * trim_supply
          let trim_valid = 1
        end
      end
    end
    if trim_valid = 0
      echo "trim search: no valid operating point at code $&trim_trial"
      let trim_ok = 0
      break
    end
    echo "trim search: code $&trim_trial, OUT $&trim_out V, MID $&trim_mid V"

    * OFFSET BEFORE TRIM
    * The first trial is code 64, REF at VDD/60, so OUT's distance from VDD/2 over the gain is the
    * offset of amplifier and bridge together that the search must cancel.
    if trim_weight = 64
      let vos_code64_mv = (trim_out - trim_supply / 2) / 30 * 1e3
      echo "vos_code64_mv = $&vos_code64_mv"
    end
    if trim_out < trim_mid
      let trim_code = trim_trial
    end
    let trim_weight = trim_weight / 2
  end
end

* PINS AT THE CODE FOUND
if trim_ok = 1
  let trim_rest = trim_code
  foreach trim_bit 0 1 2 3 4 5 6
    let trim_level = trim_supply * (trim_rest - 2 * floor(trim_rest / 2))
    alter vd$trim_bit dc = $&trim_level
    let trim_rest = floor(trim_rest / 2)
  end
  echo "code = $&trim_code"
else
  echo "trim search: failed, no code"
end
