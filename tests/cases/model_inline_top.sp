title line of the case
* from the top
.include tests/cases/model_inline_part.inc
r1 a 0 {value}
.end
