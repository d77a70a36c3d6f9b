L pad two-port for the ac post script tests
* The tests copy this deck to a temporary folder and run ngspice -b lpad.sp there, which writes sweep.raw and f0.raw.
* The 100 ohm series arm and 100 ohm shunt arm at port 2 give S11 = 5/11, S22 = 1/11 and S21 = S12 = 4/11.
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
rseries p1 p2 100
rshunt p2 0 100
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp dec 20 0.1g 10g
write sweep.raw s_1_1 s_1_2 s_2_1 s_2_2
sp lin 1 2.4g 2.4g
write f0.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
