gimgauge DDA offset: the REF that puts OUT at MID with the bridge balanced, tap 4, 20 pF
.include benches/model/amplifier.inc

.control
.include benches/model/offset.inc
.endc
.end
