Design review
=============

This table keeps the findings of the plan's design review (R1 to R9), a case raised in a second review of the plan (C1), the faults of the plan found in its schematic study (R10 to R14), the findings of a fresh review of the changed plan (R15 to R17), those of a third review after the schematic steps (R18 to R21), a finding of the first run on the extracted layout (R22), the findings of the review after the driver's layout (R23 to R30), and a finding on the extracted driver's start-up (R31). Each has its failing case, its fix and the test or run that covers it. A finding whose test is not in place yet has its own row in signoff/pending (crumb:review:ID), which is removed when the test lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A near-threshold stack biased at 0.5 V on a 3.3 V supply compresses only near 1.9 V of swing per side, where the drain peaks at 5.0 to 5.2 V and the worst device sees 1.05 to 1.3 times its 1.65 V rating. The three drain-source voltages add up at the crest, so no gate-capacitor division helps above 4.95 V of drain.
     - high
     - Study two ways on the schematic before layout: a dropping resistor to a stack supply near 2.75 V, and a bias high in class AB that compresses by cut-off. Budget: drain peak at most 4.7 V and every gated pair at most 1.6 V at the first 0.5 dB step past P1dB, at all five corners.
     - The pout bench with stress on the schematic at the five corners (doc/driver.rst): at commit dfe01d8 the drain peaks at 4.51 V at most and the worst device reaches 1.558 V (0.944 of its rating) at the first step past P1dB. tests/test_pout_post.py, test_one_device_transient_matches_hand_values, holds the stress script to a one-device ngspice transient within 1%. tests/test_review_cases.py, test_near_threshold_stack_is_overstressed, keeps a 380 um stack at 0.5 V on a plain 3.3 V rail as a case (tests/cases/r1_near_threshold, its netlist written from the built driver by crumb.study.near_threshold_netlist) and requires its stress above 1 (1.52 at tt at commit d952d7d and 1.61 with the input match of step 5 in the test run of commit e3ea71d, driven 12 dB harder than the bench, because it expands past the bench's top step).
   * - R2
     - A ladder holding the M1 gate at 0.5 V draws 2.9 to 3.1 times the tt current at ff_hot, 45 to 49 mA against the 25 mA row, and loses about 8 dB of gain at ss_cold.
     - high
     - Bias M1 from a diode-connected replica fed from VDD through rppd. Budget: at most 17 mA at tt and 1.4 times that at ff_hot.
     - tests/test_driver.py, test_quiescent_current_follows_the_replica: the op bench on the schematic at the five corners holds Iq(ff_hot)/Iq(tt) at or below 1.4 (1.17 at commit dfe01d8). The other half of the budget, at most 17 mA at tt, was missed at commit d952d7d (18.58 mA) and is met at commit dfe01d8 (16.69 mA). The current row (25 mA) holds at every corner and over the mismatch samples, 20.43 mA at worst. The crossings ss_cold at 3.0 V (14.2 mA) and ff_hot at 3.6 V (23.9 mA) were run once and are in doc/driver.rst.
   * - R3
     - All devices share the substrate, so M3 needs about 0.63 V of VGS at 2.07 V of VSB. Evenly spaced taps give a DC split of 1.02, 1.05 and 1.24 V, and M3 peaks at 1.74 V.
     - high
     - Take the tap ratios from a typical-corner operating-point sweep with body effect. Every device's VDS must lie within 50 mV of its target at every corner.
     - tests/test_driver.py, test_split_within_50mv_at_every_corner: the op bench prints the largest distance of any stack device's VDS from its share, and the test holds it at or below 50 mV at the five corners (29.1 mV at worst, ff_hot, at commit dfe01d8).
   * - R4
     - A merged stack written as three devices with ng = 8 on two internal nets fails LVS, because each uncontacted island touches only its own finger's gates and extraction finds 24 devices on 16 internal nets.
     - high
     - Write every stack, merged and contacted, as one series chain per finger with ng = 1, instances repeated and no multiplier, with internal nets named per finger.
     - ``signoff run signoff/prims.toml``: stack3_merged at 1, 2 and 8 fingers and every n from 1 to 4 in both styles are clean in LVS, and so are seven of these stacks inside a ptap guard ring (every n in the merged style, and n 2 to 4 in the contacted style). ``make sizes`` runs DRC and LVS on 192 stacks of every n, style, 1, 2 and 8 fingers and a spread of widths and gate lengths. tests/test_stack.py, test_islands_match_netlist: for n 1 to 4, fingers 1, 2 and 8 and both styles, the islands at each internal position equal the internal nets of that position in the netlist.
   * - R5
     - Compared island by island against the strapped contacted node, the capacitance ratio is about 0.07 and the merged_contact fault moves it only to 0.13. Summed over fingers the clean ratio is 0.55 to 0.57, one contact on one island moves it by at most 0.05, and a contact dropped into the 0.18 um gap fails DRC instead of the row.
     - high
     - Drive all copies of a position together and compare the sums. Draw the contacted reference at minimum rules and never wider. merged_contact contacts every copy of one position with the gap widened. Keep the one-island variant as a second case, listed as a miss while uncaught. Hold a hand calculation to 10%.
     - The cint bench (benches/cint.sp) drives all fingers of a position together and the row cint_ratio passes at every corner in ``signoff run signoff/prims.toml``. In ``signoff run signoff/prims.toml`` at commit aae19a5, the [[fault]] entries merged_contact and merged_contact_island of signoff/prims.toml both fail the row (ratio 1.00, and 0.602 at the one-island case's weakest corner, under 0.01 past the limit). tests/test_cint.py: test_hand_calculation_matches_bench holds the hand figures, taken from the drawn layouts, to 10% of the bench at tt; test_doubled_junction_areas_are_caught fails extracted netlists with as and ad doubled, and test_swapped_pair_is_caught fails a swapped pair. The post script fails when a finger of a position is missing or reads nothing (test_post_fails_on_a_missing_finger, test_bench_fails_when_an_island_loses_its_name). test_contacted_gap_is_contact_and_two_spacings holds the contacted gap at minimum rules.
   * - R6
     - The SG13_dev nmos PCell draws fingers of 0.155, 0.205 or 0.295 um without contacts, so a stack at such a width would exit 0 with floating sources and drains.
     - medium
     - Refuse widths off the 5 nm grid and fingers under 0.3 um that are not multiples of 10 nm, with exit 2 and no output file, and refuse any drawn cell with a source or drain region that holds no contact.
     - tests/test_stack.py: test_narrow_widths (0.15, 0.155, 0.16, 0.205, 0.295 and 0.30 um at 1 and 8 fingers) and test_drawn_cell_without_contact_is_refused.
   * - R7
     - At low frequency equations 11 and 18 of the linearity paper reduce to a1/a3 terms, so a swapped Cpar pair, f in place of omega or a wrong stack index still gives 24.53 and 28.05 dBm.
     - medium
     - Add the 44 GHz point of the paper's table 1 (i = 1): 20.78 dBm for the cascode cell and 23.03 dBm for the triple cell. Scale Cpar per um of width to the cell evaluated.
     - Not built yet (step 8): pytest cases at 0 Hz and 44 GHz within 0.1 dB, and a deliberate-bug patch that swaps the Cpar pair and must fail the 44 GHz case. Pending as crumb:review:R7.
   * - R8
     - The plan's bench budgets add up to about 62 minutes of single-thread simulation before DRC, LVS and extraction, and a 760 um driver costs about 1.8 s per 2.4 GHz period.
     - medium
     - Share one transient between pout and stress, cap each transient near 300 periods per corner and the extracted driver near 300 instances, and keep the budget in instance-periods.
     - The whole .ci/run is timed under ``taskset -c 0,1`` after each step that adds a bench and logged in doc/benchmark.rst. pout and stress share one transient of 280 RF periods a corner, and the two-tone runs take 288. At commit 9c72ffe, with every driver bench on the schematic, the run took 904 s, and at commit 7a6fe9f, with the 40-finger driver, the input match and the tighter two-tone tolerance, 1382 s. With the layout and every driver bench on the extracted netlist, at commit 8603085, it took 1535 s, within the 45-minute budget.
   * - R9
     - At ss_cold the near-threshold stack first expands by 5.3 dB and compresses about 9 dB above the tt drive, so a sweep range set at tt ends first and its last step would be reported as P1dB.
     - medium
     - Take P1dB against each corner's small-signal gain, sweep each corner until compression within a fixed count of steps, and fail the bench when the sweep never compresses.
     - benches/pout_post.py takes P1dB against the first step of each corner and fails when no step compresses by 1 dB. tests/test_pout_post.py, test_sweep_that_expands_and_never_compresses_fails, and test_compression_is_judged_against_the_first_step. At commit d952d7d the R1 case above failed in this way at the bench's own drive (gain 6.9 dB rising to 11.2 dB, no compression).
   * - C1
     - Mismatch runs only at tt, where the current row has 47% of slack. With the budget of 17 mA at tt and 23.8 mA at ff_hot, a 6 mV replica offset raises the current by about 6%: the sample reads 18.0 mA at tt and passes, while the same die at ff_hot draws 25.2 mA. Every row is green and the block misses its current limit. Gain has the same gap at its weakest corner.
     - high
     - Run the 40 op samples at ff_hot as well, and the 40 ac samples at the corner of lowest nominal gain, against the same limits, through signoff where it can select the corner and through ``make mc`` where it cannot.
     - The locked rows gain_mismatch_corners and iq_mismatch_corners of signoff/driver.toml run 40 samples at each of the five corners. On the schematic at commit dfe01d8 the least gain is 14.81 dB (ss_hot) and the largest current 20.43 mA (ff_hot). On the extracted layout, in the run of commit 8603085, they are 15.91 dB (ss_hot) and 20.51 mA (ff_hot).
   * - R10
     - A design that met every electrical row used 200 pF on VS, 20 pF on the replica and 10 pF on each ladder tap, over 0.17 mm2 of MIM against the 0.02 mm2 area row.
     - high
     - VS carries no decoupling, the replica gate has a MOS capacitor and the taps about 0.5 pF of MIM.
     - doc/driver.rst lists every capacitor with its value and drawn area (3,356 um2 of MIM and 200 um2 of MOS gate). The area row is measured on the layout: 10,471 um2 in the run of commit 8603085, against the 20,000 um2 limit and the plan's budget of 8,000 um2, which the layout misses.
   * - R11
     - With a floating 100 ohm differential load, the class-AB current at 2f0 is common-mode and rings on the drain inductors, and the drains peaked at 6.3 V at tt.
     - high
     - The output balun of the benches is centre-tapped, with its centre tap at AC ground, and the datasheet states the load model.
     - Every driver bench carries the centre-tapped balun, its centre tap returned to ground through 1 mohm, and doc/driver.rst states the load model. tests/test_review_cases.py, test_output_balun_has_centre_tap_return, checks each bench deck, and test_balun_without_centre_tap_return_fails fails copies of the pout bench with the return removed, raised past 1 ohm or garbled.
   * - R12
     - At tt with 22.7 mA and no dropping resistor, OP1dB is 14.7 dBm but M2 reaches 1.76 V of VDS, because cut-off compression is soft.
     - high
     - Build the driver for way 1, the dropping resistor, and keep way 2 as the comparison of the compression study.
     - doc/compression_study.rst, from ``python -m crumb.study`` at commit e3ea71d: way 2 takes a device past its rating at every corner (stress 1.023 to 1.153) and draws up to 24.01 mA, and way 1 meets the p1db, stress and current rows at the five corners. The driver is built for way 1.
   * - R13
     - With 10 pF on each tap, a 20 ns supply ramp gave M3 about 2.14 V of VDS, because the taps lag while the drain follows VDD.
     - medium
     - Keep the tap time constants far below 1 us (taps under 1 pF).
     - The taps hold 218 fF fed through 8.9 and 16.1 kohm (time constants of about 1.9 and 3.5 ns). The startup bench runs at every corner, and its worst ratio is 0.651 (ss_cold, commit dfe01d8), reached at the end of the ramp. A 20 ns ramp on the schematic, run once at commit e3ea71d, gave 0.956 at worst (M3 at ss_cold); the extracted driver fails it (R31). With the taps at 489 fF, as first built in step 5, the same ramp gave 1.125, which is why they were cut.
   * - R14
     - The differential two-port of the area-limited design gave mu = 1.0003 at 0.1 GHz, so parasitics or another balun model can take it under 1.
     - medium
     - The ac bench prints the least mu and its frequency. Add low-frequency loss where it is thin.
     - benches/ac_post.py prints ac.mu_min and ac.mu_freq_ghz, and tests/test_ac_post.py holds the mu calculation against hand-computed two-ports just above and just below 1 and fails a sweep with a missing point. On the schematic mu was 1.0003 at 0.1 GHz until ROP and RON added loss at the outputs, and is 1.082 at worst (ss_hot, 0.1 GHz) at commit dfe01d8. On the extracted layout the stability row holds at the five corners, 1.082 at worst (ss_hot, 0.1 GHz) in the run of commit 8603085.
   * - R15
     - A series pair of MOS capacitors on VS floats at its midpoint, and leakage put 1.73 to 2.22 V across one oxide.
     - high
     - VS carries no decoupling, MOS capacitors stay on low-voltage nodes, and every capacitor device of the block is a device of the stress and start-up rows.
     - The MOS capacitors MCAP1 and MCAP2 sit on the replica gate (0.61 to 0.75 V). tests/test_driver.py, test_probed_devices_are_the_block_devices, holds that the op bench probes every MOS device of the driver netlist (246 at commit dfe01d8, the MOS capacitors included), and tests/test_op_post.py holds the same on a fixture of the netlist.
   * - R16
     - Taps at fixed ratios of VS, tuned at tt, miss the 50 mV split by up to 96 mV over corners and crossings, because VGS2 and VGS3 move by 0.1 to 0.3 V while the taps follow only VS.
     - medium
     - Each upper gate bias follows the VGS of its device through a diode-connected sg13_lv_nmos with its body effect.
     - The taps are T2 = X2 + VGS(MD2) and T3 = X3 + VGS(MD3), with X2 and X3 on a divider of VS. The R3 test holds the split at the five corners (29.1 mV at worst at commit dfe01d8). The crossings gave 42.7 mV at ss_cold and 3.0 V and 48.1 mV at ff_hot and 3.6 V at commit e3ea71d, both within the budget (50.5 mV at ss_cold and 3.0 V before step 5).
   * - R17
     - The process specification prints one LV MOS rating, the VGS line, and the plan applied it to DS as well. The model library states a maximum drain-source voltage of 1.5 V.
     - medium
     - The rating reader takes DS from a printed DS entry where the specification has one, and otherwise applies the MOS rating to GS, GD and DS and says so. The pout bench also prints the margin against the model's stated range.
     - tests/test_rating.py reads the kit's specification (1.65 V for GS, GD and DS with a note, 12 V BVNPW for DB and SB) and texts with separate GS and DS lines, a decimal comma, a garbled or missing number and the made-up kit nokit. rating.model_limits reads the model's limits and its 1.5 V range, and the pout bench prints pout.ds_range_margin_v against that range (-0.058 V at ff_cold at commit dfe01d8) beside the stress row, gating nothing.
   * - R18
     - Sized at the rppd density (1.2 mA/um), RDROP is 17.5 um wide for 21 mA, but its heads hold one row of contacts at 0.34 um pitch, so 51 contacts at 0.3 mA carry 15.3 mA, 27% short. The densities are stated for 105 C, and ff_hot and ss_hot run at 125 C.
     - medium
     - Draw RDROP at least I / 0.88 mA/um wide, or as parallel stripes. The current-path table counts head contacts as well as widths and states how it treats 125 C.
     - RDROP is 32 um wide and carries 28.2 mA on its heads, against 25.01 mA, the largest mean supply current of the pout bench up to P1dB at any corner (ff_cold, run of commit 8603085). doc/current_paths.rst, written by ``make paths`` from the drawn layout, gives every path's metal, width, contact and via count and its density against section 2.15 of the process specification, all at 105 C, where the sizing holds (the least margin, 1.13, on RDROP's head contacts). tests/test_paths.py requires the committed table to equal one regenerated from the built layout, every margin to be at least 1, and the head contacts to match a hand count.
   * - R19
     - With the 1:1.37 balun, 9 nH at Q = 10 and a matched pin, 20, 40 and 60 fF of added wiring per side give S11 of -24, -18 and -15 dB, and the M1 gate bus spans the same 28 fingers whose wiring is of the size of C3.
     - medium
     - Re-tune the input shunt capacitors and the series inductor (at most 10 nH) on the extracted netlist with the other re-tuned parts, and check S11 there.
     - The input match is in every driver bench and the driver schematic (doc/driver.rst, Input match): 9.2 nH at Q = 10 per side with its loss resistor, a 59 fF cap_cmim from each pin to VSS and a 1:1.371 balun, S11 at most -26.5 dB at the five corners at commit dfe01d8. src/crumb/benchcheck.py input_match and tests/test_review_cases.py fail a bench deck without the inductors or their loss. The re-tune and S11 after extraction are step 8. Pending as crumb:review:R19.
   * - R20
     - With reltol only in signoff's configuration, the CACE sweeps and a batch runner would simulate the same decks at ngspice's default tolerance, where OP1dB at ss_hot reads 10.44 dBm instead of 10.30 dBm and OIP3 at tt 0.65 dB high.
     - medium
     - Each bench schematic carries its own .options line, set per bench. The convergence record is repeated on the extracted netlist, and a test holds one CACE figure to signoff's within 0.05 dB.
     - Each driver bench schematic carries its own ``.options`` line (reltol 1e-4, the two-tone bench 1e-5 with method=gear). ``python -m crumb.convergence`` runs every row figure at that tolerance and ten times tighter at tt and ss_hot, and doc/driver.rst gives the record at commit e3ea71d (largest move 0.015 dB). tests/test_convergence.py holds the comparison just inside and just past each bar in both orders. The record on the extracted netlist (step 8) and one CACE figure against signoff's (step 10) are not built yet. Pending as crumb:review:R20.
   * - R21
     - CI runs about 4,500 transient periods. At 0.48 s a period (about 300 extracted instances) that is about 18 minutes on two cores, at 1.8 s (about 1,100 instances with "rc") about 67 minutes, past the 60 minute limit, and the plan chose the extraction style only after the layout landed.
     - medium
     - Step 7 measures the pout time per period for "c" and "rc", chooses the style and times the whole .ci/run before the layout lands.
     - doc/driver.rst (Extraction and run time) and doc/benchmark.rst: the pout bench at tt on the extracted driver took 72.1 s with "c" (0.26 s a period) and 265.6 s with "rc" (0.95 s a period). CI uses "c". The whole .ci/run with the extracted driver took 1535 s under ``taskset -c 0,1`` at commit 8603085.
   * - R22
     - The "rc" extraction of the layout at commit 8603085 puts the stack's sources about 0.1 V above the VSS pin at tt, so the quiescent current falls to 7.5 mA (16.7 mA with "c") and OP1dB to 5.12 dBm. VSS and VS were labelled on their pins and again on the Metal3 tracks of the centre channel, and the "rc" extraction kept the track's label as the port's node, behind a joint of single cuts (21.3 ohm).
     - high
     - Label each port once, on its pin. A test holds each port name once among the built layout's labels, and ``make rc`` sets the "rc" figures beside the "c" ones.
     - tests/test_block.py, test_each_port_is_labelled_once, counts every label of every layer in the built layout. doc/driver.rst (Wire resistance) gives every row at tt on "c" and "rc" from ``make rc`` on the layout of commit 72fd61a: Iq 16.13 mA against 16.69 mA (-3.4%), OP1dB 13.07 against 13.37 dBm, and names the wires behind the gain, S11 and stress differences.
   * - R23
     - The bias ground joins the TopMetal2 bar through one cut a level, about 0.5 mA through one Via3 against 0.4 mA a via, and VDD, VS and the feeds join their tracks through single cuts. The current-path table covered the stack's path only.
     - medium
     - Two or more cuts a level at every supply and bias joint, and the current-path table over every DC path.
     - ``python -m crumb.layout.joints`` finds every via joint of the built layout with its net, and tests/test_joints.py requires two cuts or more at each joint of VDD, VS, VSS, DP, DN, VB1, T2, T3, X2, X3 and the gate nets, and fails copies with one cut taken out of a VB1, T2, VSS and VS joint. The stack's per-finger gate heads, drain bus taps and the source taps of its shield (one Via1 of the primitive's own) are left out and named in doc/driver.rst (Layout). The current-path table over every DC path is doc/current_paths.rst.
   * - R24
     - RB1P and RB1N tap VB1 between RREF and the replica, 10.8 mV above the replica's gate in the "rc" netlist, so the stack runs 12.6% above its "c" current.
     - medium
     - The feeds take the replica's gate node.
     - The reference current enters the replica's drain strap on its own track (VB1R), and the VB1 track to RB1P, RB1N and the MOS capacitors leaves the strap above the gate pad's joint. In the "rc" op run at ff_cold of commit 32cb171 the M1 gates and the replica's gate differ by 20 uV. ``make check-rc`` holds the "rc" Iq within 5% of "c" at the five corners.
   * - R27
     - A capacitance netlist cannot see DC wiring faults such as R22 and R24, so CI stayed green at commit 8603085 with the "rc" Iq at 7.5 mA.
     - high
     - CI runs the op bench on an "rc" extraction at the five corners, and a check of the project's own fails where a corner's "rc" Iq differs from the signed-off "c" Iq by more than 5%, or a stack source sits more than 15 mV above the VSS pin. The replica's source is tied to the stacks' source bars.
     - ``make check-rc`` (in ``make`` and ``make test``) and src/crumb/rccheck.py, with tests/test_rccheck.py just inside and past each limit, in both orders, and on missing or garbled runs. The fault vss_track_label labels the VSS track again and must fail the check (signoff/driver.toml). On the layout of commit 72fd61a the check passes with -3.87% at worst (ff_cold) and a source rise of 7.17 mV at worst (ff_hot), and a hand sum over the drawn path gives the source rise at tt within 6%. The replica's source rises straight to the TopMetal2 spine that the stacks' source bars feed, not to a stack's source strap as the fix names, and it sits about 3 mV below the stacks' sources on "rc", so that part stays pending as crumb:review:R27.
   * - R28
     - ROP and RON (0.5 by 2 um) carry about 0.62 mA RMS at the extracted P1dB at ff_cold, 1.25 mA/um against the 1.2 mA/um of rppd.
     - medium
     - Draw ROP and RON at least 1 um wide with the same resistance, and put every RF-carrying resistor in the current-path table at its RMS current at the first step past P1dB.
     - ROP and RON are 1 by 4.225 um, 1155.5 ohm against 1155.6 ohm before by the kit's typical model. doc/current_paths.rst holds them, the gate feeds and every other RF-carrying resistor at their RMS current at the first step past P1dB.
   * - R25
     - In the "c" netlist of commit 452df03, G3P holds 43.3 fF of wiring against C3's 113 fF, 16.1 fF of it to G1P, because the two buses run side by side below the row. G1 swings against the drain, and with G3's wiring removed M3's share of the swing at ff_cold fell from 0.47 to 0.40.
     - medium
     - G1 to G3 and drain to G2 at most 5 fF per side, by spacing, bus order or a grounded shield.
     - The driver's stacks are drawn with the stack generator's shield (``--shield``). ``make check-coupling``, which ``make`` and ``make test`` run, extracts the driver with ``signoff extract signoff/driver.toml driver`` and runs src/crumb/coupling.py, which sums the capacitance between each pair of a side's stack nets and fails where G1 to G3 or the drain to G2 is above 5 fF on either side. On the tree of commit 72fd61a it gives 3.62 fF from G1 to G3 and 3.71 fF from the drain to G2 a side, against 16.36 and 11.78 fF at commit 2e8bdfc (the user guide's coupling table). tests/test_coupling.py holds the check just past and just inside the limit, on either side in both orders, and on a missing net, a garbled value and a missing file, and compares its figure for two parallel Metal1 buses extracted by signoff (40 um long, 0.31 um wide, 0.5 um apart) with a hand calculation from the kit's Magic sidewall rule (2.595 fF by hand, 2.554 fF extracted). tests/test_stack.py holds that no gate bus of a shielded stack faces another gate bus or the drain bus. On the pout bench ("c", five corners) the stress at ff_cold moved from 1.116 to 1.104 (doc/driver.rst), which the re-tune of step 8c starts from.
   * - R26
     - The schematic missed P1dB at ss_hot and 3.0 V (9.994 dBm) and stress at ff_cold and 3.6 V (1.034), neither of which the crossings table held, and op and ac print neither figure.
     - high
     - The crossings table adds ss_hot and ff_cold at the supply ends and fast cold devices with slow passives, each with pout, and the re-tune holds ss_hot at 3.0 V and ff_cold at 3.6 V as targets.
     - Not built yet (steps 8c and 8d). Pending as crumb:review:R26.
   * - R29
     - Compaction after the re-tune would move the stress by about 0.014, half of the re-tune's 0.03 margin, and leave the records describing a layout that no longer exists.
     - low
     - Compaction comes after the first release, and the re-tune, the records and the views are repeated on the compacted layout.
     - The work order puts compaction last (step 12). Pending as crumb:review:R29 until then.
   * - R30
     - Magic's resistance extraction can fail on cells with no MOS, and the ladder's wiring (about 1 ohm against a 2 kohm unit) moves a ratio by under 0.1%.
     - low
     - Only the mirror cells use "rc", and the ladders keep "c".
     - signoff/prims.toml extracts mirror_nmos_1x4, mirror_pmos_1x4 and mirror_replica with parasitics = "rc", and the ladders keep "c". ``signoff run signoff/prims.toml -j 3`` on the tree of commit 72fd61a ended SIGNOFF PASS prims. The mirror ratios moved from 4.00000 at every corner ("c") to 4.0045 to 4.0056 for the NMOS mirror and 4.0030 to 4.0040 for the PMOS mirror, within the rows' 3.92 to 4.08 (the user guide's mirror section).
   * - R31
     - A 20 ns VDD ramp takes M3 of the extracted driver to 1.005 of its rating at ss_cold; the documents called it held.
     - low
     - State the rated rise (1 us or slower); list the case as failing.
     - doc/driver.rst (Start-up); crumb:crossing:ramp_20ns.
