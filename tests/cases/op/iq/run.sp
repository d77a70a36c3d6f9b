* quiescent current of a 330 ohm load across the supply
.param vdd=3.3
vdd VDD 0 dc {vdd}
rload VDD 0 330
.end
