* area estimate test: an ideal resistor, which has no drawn outline
.subckt area_resistor_element A B
r1 A B 1k
.ends area_resistor_element
