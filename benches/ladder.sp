* ladder tap ratios
** written in the form of an xschem bench: cells, sources, then the control code, models and netlists
xeven e0 e1 e2 e3 0 ladder_4x2k
veven e3 0 dc {vdd}
veven0 e0 0 dc 0
xdivider d0 d1 d2 d3 0 ladder_divider
vdivider d3 0 dc {vdd}
vdivider0 d0 0 dc 0
**** begin user architecture code

* the first tap grounded, the last at the supply, taps between them unloaded
.control
set num_threads=1
op

* ratio of each inner tap over the span, and the span's resistance
let ratio = (v(e1) - v(e0)) / (v(e3) - v(e0))
echo ladder_4x2k_ratio_1 = $&ratio
let ratio = (v(e2) - v(e0)) / (v(e3) - v(e0))
echo ladder_4x2k_ratio_2 = $&ratio
let span = (v(e3) - v(e0)) / -i(veven) / 1000
echo ladder_4x2k_r_kohm = $&span

let ratio = (v(d1) - v(d0)) / (v(d3) - v(d0))
echo ladder_divider_ratio_1 = $&ratio
let ratio = (v(d2) - v(d0)) / (v(d3) - v(d0))
echo ladder_divider_ratio_2 = $&ratio
let span = (v(d3) - v(d0)) / -i(vdivider) / 1000
echo ladder_divider_r_kohm = $&span
.endc


.lib cornerRES.lib res_typ
.include build/gds/ladder_4x2k.spice
.include build/gds/ladder_divider.spice
.param vdd=3.3

**** end user architecture code
.end
