Cubic two-tone stage for the twotone post script tests
* The tests copy this deck to a temporary folder and run ngspice -b cubic.sp there, which writes lo.raw and hi.raw.
* Two tones of equal available power from a 50 ohm source reach a matched 50 ohm input,
* so each tone at v(in) has half the EMF. The B-source gives y = x + 0.1 x^3 of x = v(in),
* and the 50 ohm series arm into the 50 ohm load halves it again at v(out).
.param tone_dbm=-10
.param emf={sqrt(8*50*1e-3*pow(10, tone_dbm/10))}
v1 src mid_src sin(0 {emf} 2.375g)
v2 mid_src 0 sin(0 {emf} 2.425g)
rsource src in 50
rinput in 0 50
bcube cube 0 v = v(in) + 0.1*v(in)*v(in)*v(in)
rseries cube out 50
rload out 0 50

.control
set num_threads=1
echo window_ns = 40
echo f1_hz = 2.375e9
echo f2_hz = 2.425e9
echo tone_lo_dbm = -10
echo tone_hi_dbm = 0
* 32 points per 2.4 GHz period, with an inner step of a sixteenth of that so that the
* linear interpolation of linearize stays far below the IM3 products
tran 13.020833333333333p 40n 0 0.81380208333333333p
linearize v(out) v(src)
write lo.raw v(out) v(src)
alterparam tone_dbm=0
reset
tran 13.020833333333333p 40n 0 0.81380208333333333p
linearize v(out) v(src)
write hi.raw v(out) v(src)
.endc
.end
