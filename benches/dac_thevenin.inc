* REF THEVENIN FROM zref
* zref holds |Z| at 1 kHz in Ohm, one a code. A code left unread keeps -1, so a short or incomplete
* vector prints no figure.
let thevenin_ok = 0
if length(zref) = 128
  if vecmin(zref) > 0
    let thevenin_ok = 1
  end
end

if thevenin_ok = 1
  let ref_thevenin_kohm = vecmax(zref) / 1000
  let ref_thevenin_code127_kohm = zref[127] / 1000
  let worst_code = 0
  let thevenin_code = 0
  repeat 128
    if zref[thevenin_code] > zref[worst_code]
      let worst_code = thevenin_code
    end
    let thevenin_code = thevenin_code + 1
  end
  echo "REF Thevenin largest at code $&worst_code"
  echo "ref_thevenin_kohm = $&ref_thevenin_kohm"
  echo "ref_thevenin_code127_kohm = $&ref_thevenin_code127_kohm"
else
  echo "REF Thevenin: zref missing, short or unread, no figure"
end
