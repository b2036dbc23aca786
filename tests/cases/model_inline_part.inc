.param value = 2k
.model cosim d_cosim sim_args=["$ROOT/build/gg_cal.vvp"]
