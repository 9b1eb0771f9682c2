# Design notes

Each entry is a failure met while building the circuit, with its cause and the fix that the design or its benches now carry. The entries up to "The counter test failed" come from the first circuit on the schematic. Later entries say whether their figures come from the schematic or from the extracted core. Runs named here are `signoff sim signoff/hibtherm.toml BENCH --corner CORNER` unless the entry says otherwise.

## Trim bench stopped at an unknown subcircuit

The trim and trim_mc benches named only trim_ladder in `cell`, so $SIGNOFF_NETLIST held that cell alone and every conversion stopped at "unknown subckt ptat_element". Both benches now list the eight leaf cells.

## Conversions stopped with "timestep too small"

With en driven from its source through 1 kOhm and 20 fF, the trim bench's conversion at 90 C, code 8, 1.2 V stopped at 4.3 us, and the one at 90 C, code 3, 1.08 V at 7.8 us, each with "timestep too small ... trouble with node en". Both stops fell on a comparator trip. The named node is only the first that failed Newton's test, so a pin capacitance of 1 pF, rshunt or maxord=2 did not help, and a 100 ohm driver moved the stops to other points. The same point also ran through in a fresh ngspice session, so the stop depended on the run's history. A rerun at a 7 ns step was tried and dropped, because the sign-off voids every run that prints a stalled transient. The fix is trtol=1 in the conversion deck, which keeps the local truncation error at its plain estimate instead of seven times it. After it the trim bench ran its 26 conversions at tt and at fast_hot with no stop, at the same CPU time. The startup bench had found the same cure for its own stops.

## Conversion transients too slow for CI

A conversion from power-up took 133 s of CPU for 27 us at tt. Each conversion now starts from the operating point with en high and the timing capacitor held at 0 V by .ic, so the reset is released and the first period starts at once. The transient uses a 10 ns maximum step, skips one period and counts 20. It is stopped at 23 periods of a period predicted from the last conversion, scaled by R_tap(code)/T. A scratch run at 90 C, code 8 showed that the 126 switches of the ladder's tap tree take about two thirds of the CPU time (26.4 s against 9.6 s with only the six switches on the selected path), although they carry no current.

## Failed measurements aborted the trim session

ngspice prints a failed meas as a line that begins with "Error", which the pipe session treats as a failed simulation. The trim bench now writes osc_out with wrdata and finds the rising edges in Python (`hibtherm.measure`), so a short run reads as too few edges and is run once more with twice the stop time.

## The tt trim picks code 3

The first-cut element runs in moderate inversion at L = 0.3 um, so vsense is about 125 mV at 90 C, code 3, instead of the intended 68 mV, and the count rises far less than in proportion to T. At tt the slope is 23.2 counts/K at code 8 and 14.1 counts/K at code 56, so the trim chooses code 3 (trim bench at tt). A ladder re-centred for code 32 would raise the 27 C count at mid codes above the 9830 limit of conversion_typical, so the ladder was left as it was until the element was redesigned. Fixed by the new element and a ladder re-centred to 65 kOhm (see below).

## Re-centring the ladder on the first-cut element

At slow_cold the trim refuses code 0, whose predicted slope is 22.3 counts/K against the 25 counts/K target, and fast_hot chooses code 17 (trim bench at each corner, R_tt of 97 kOhm). The tt insertions give N proportional to R_tap^-1.2. A ladder scaled by 0.87 (R_tt of 84.4 kOhm) would move the codes to about 4 at slow_cold, 17 at tt and 33 at fast_hot, but the sensor bench at tt then read 9856 counts at mid codes (limit 9830) and drew 15.8 uA (limit 15), because every mirror leg follows the loop current. Both rows were met before, so the ladder was restored to 97 kOhm. Superseded by the element redesign below.

## Start-up oscillates when en rises late at -40 C

With every node at 0 V, VDDA ramped and en raised 10 us later, the converter at tt and fast_hot, -40 C never settles: vi_startup and the OTA lock into an oscillation near 29 MHz, and the ladder current swings from about 50 nA to 3 uA until the end of the 24 us run (startup bench). At slow_cold, -40 C the same oscillation lasts about 10 us before the OTA takes over, and the element current dips to 11 nA during it. When en rises, pg falls and the Miller capacitor kicks the OTA's first-stage output below VSSA, after which the start-up pull-down and the OTA fight. With en rising together with VDDA every corner starts within 0.5 us. With the new element, mirror and start-up sink, tt and fast_hot settle (see "Start-up at slow_cold, -40 C" below for the corner that still fails).

## vi_startup releases pg too late

The start-up sink (XMREF1 and XMREF2) was meant to carry about 0.1 uA, but measured alone with its drain at 0.6 V it carries 0.72 uA at tt, 0.51 uA at ss and 0.90 uA at ff, all at -40 C. That is above the code-63 loop current at -40 C, so the detector keeps pulling pg down: the OTA output sinks 1.42 uA at tt and 2.58 uA at fast_hot, the tap sits 3.4 mV and 19.8 mV from vsense, and the loop gain at code 63 falls to -36 dB and -42 dB (loop bench). Fixed with four 0.15/20 um devices in series. With the new element and mirror, the OTA output at tt, -40 C sinks 4 pA at code 0 (loop bench, `code0_startup_sink_ua`).

## A second state at slow_cold, -40 C, code 0

At slow_cold and -40 C the operating point at code 0 has pg at 0.06 V and 2.8 mV across the ladder leg's mirror device. An open-loop sweep of pg shows v(tap) - v(vsense) negative at every current, so no regulated state exists at this code. The cascode bias pc is taken from the element's node, which leaves the mirror devices in triode at low supply and cold. At the same corner the operating points at code 63 converge only through ngspice's transient fallback, which the sign-off notes for the loop bench. Fixed by the cascode bias branch below. The loop bench's open-loop sweep of pg now counts exactly one sign change of v(tap) - v(vsense) with current at slow_cold, -40 C, codes 0 and 63.

## OTA offset at fast_hot

At fast_hot, code 32, the tap sits 1.5 mV above vsense and the ladder current is 1.26 % above vsense/R_tap (converter_op bench), against 1 mV and 1 % in the DR-1 check. The OTA's first-stage nodes x and m differ by 25.5 mV at 110 C (15 mV at tt), a systematic offset of the first stage. Not fixed yet.

## Convergence check missed by a quarter count

At tt, 27 C and code 32 the count was 8296.3 at reltol 1e-4 and 8295.1 at 1e-5 (convergence bench), a shift of 1.23 counts against the one count that DR-8 allows. The error came from the step control. With trtol=1 in the conversion deck the counts are 8295.1 and 8295.0, a shift of 0.074 count.

## The counter test failed in a clone whose path has capitals

In a clone under /tmp/ci.d8JD the counter's d_cosim test read done_level 0 and the second case hung, because ngspice lowercases the .model line, so the sim_args path to the vvp file named a folder that does not exist. The test now copies the vvp file beside its deck and names it by a relative path, and its ngspice run has a time-out. The sign-off's own runs were not affected, because signoff copies the vvp file into each run folder.

## Element redesigned from a curvature sweep

The element is a self-cascode pair built from one 3.5 x 4 um unit, six units for M1 and one for M2. A narrow, long follower (0.3/10 um) drives the gates from M1's drain, and a diode-connected unit pulls the gate node down, so the follower's bias tracks the element current at every corner. 0.5 pF of MIM on M1's drain sets the follower loop's crossover. The unit was chosen from a scratch sweep in which the element current followed the loop, 0.2 vsense/R_tap(T), at tt, ss and ff and at codes 0, 32 and 63, with a behavioural current source as the measurement. Short units (L = 0.5 um) and wide units deep in weak inversion bent vsense down by 3 to 10 C at -40 C, and the wide ones spread further at ff, where the gate node fell towards VSSA. A long unit in moderate inversion with W/L near 0.9 left +0.4, +0.5 and 0.0 C at -40 C and within 0.4 C at 110 C at tt, ss and ff, with 68 mV at 27 C. A narrower unit pushed the current gain of vsense past 0.2 at code 0 and 110 C.

| Unit L/W (um), M1 units | vsense at 27 C | Line error at -40 C, tt/ss/ff | Line error at 110 C, tt/ss/ff | Worst current gain |
|---|---|---|---|---|
| 0.5/1, 7 | 80.4 mV | -5.34/-4.48/-6.45 C | -1.15/-0.95/-1.50 C | 0.138 |
| 2/4, 7 | 70.5 mV | -3.42/-3.03/-4.63 C | -0.94/-0.64/-1.94 C | 0.124 |
| 4/2, 5 | 68.0 mV | +2.91/+3.00/+2.78 C | +0.48/+0.49/+0.38 C | 0.212 |
| 4/3.5, 6 (chosen) | 68.1 mV | +0.37/+0.52/+0.00 C | -0.05/+0.04/-0.40 C | 0.165 |
| 4/6, 8 | 72.3 mV | -1.38/-1.09/-2.42 C | -0.60/-0.29/-1.37 C | 0.129 |
| 8/8, 7 | 68.7 mV | +0.58/+0.83/-0.19 C | -0.20/+0.05/-0.71 C | 0.150 |

A wide follower (8/2 um) in weak inversion left M1 in triode at ff and 110 C with 75 mV of drain-source voltage, so the follower runs in strong inversion near its zero-TC point. Note that the element's curvature still depends on its current, by about 3 C at -40 C between codes 0 and 63 for every unit tried. The trim sets the loop current in proportion to the timing capacitor, so a capacitor 10 % off moves the -40 C reading by about 0.5 C, which no fixed KAPPA removes.

## Cascode bias from its own branch

The mirror's cascode gate pc now hangs from VDDA through two diodes, a wide one in weak inversion (XMBD1) and one at the cascodes' own density (XMBD2), fed from an NMOS copy of an uncascoded 0.2 leg. Every main device then keeps about the source-gate voltage of XMBD1 across it, 0.37 V at slow_cold and -40 C and 0.19 V at fast_hot (converter_op bench). A first try with the cascodes at the first cut's 0.6/1 um left pc at 0.05 V at ss and -40 C, because those cascodes ran in strong inversion with 0.67 V of source-gate voltage, so the cascodes became 4/0.5 um. The element's leg has no cascode, because the follower lifts ielem to about 0.77 V at slow_cold.

## Operating points at ss and -40 C ended in NaN

With the new mirror, the converter's operating point at slow_cold failed at some codes, with every node NaN after gmin and source stepping, although the same circuit solved with the bench reference connected directly. The oscillator rests at its balanced point in an operating point, a loop of high gain through the comparator, the level buffer and the reset switch, and Newton's first steps ran away there. A 1 kOhm reference source (instead of 10 kOhm) and `.options rshunt=1e12` in the DC benches made every code solve directly. In the loop bench's open copy, whose pg is swept, the oscillator is held in reset from the bench, because its balanced point stopped the sweep with "timestep too small". Conversions start with the capacitor held at 0 V by .ic, which avoids the balanced point, and carry no rshunt (see the stalls below).

## A quadratic in the code did not predict bent counts

The trim takes counts at codes 8, 32 and 56. A quadratic in the code through 1/N missed synthetic counts that bend as R_tap^1.17 by 4.5 counts at code 0, 1.6 counts at code 4 and 0.9 count at code 20, because the third derivative of R^1.17 is not small over the ladder's 0.77 to 1.31 span. The trim now takes ln N as a quadratic in ln R_tap, with R_tap in the ladder's own proportions (0.77 + 0.0086 code), which is exact for any power law and leaves only the rounding of the three counts (1.1 counts at code 1, below one count from code 4 to 59, `tests/test_trim.py`).

## The ladder re-centred and KAPPA fitted

With the new element the whole converter gave 15.6 counts/K at code 32 and R_tt of 97 kOhm (sweep bench at tt, three points). Since N goes about as R_tap^-1.17, R_tt became 65 kOhm. The sweep bench then gave 25.21 counts/K at code 32, 8526 counts at 27 C, and a curvature of 4.7e-6 per kelvin with a fit error of 0.04 C (`signoff sim signoff/hibtherm.toml sweep --corner tt`, schematic with the ladder, OTA and mirror drawn but simulated from their schematics). The element's own curvature cancels nearly all of the rppd's 3.4e-4 per kelvin, so KAPPA is small. That constant did not survive the element leg's change to 4/4 um (below): with it the element runs at 0.21 instead of 0.23 of the loop current, and the trim bench at tt read -1.56 C at -40 C and 1.2 V with the old KAPPA (2.36 C residual over the supplies, CI run of revision e067fd8). The same sweep on the final extracted core gives 23.06 counts/K at code 32, 8340 counts at 30 C and 1.78e-4 per kelvin with a fit error of 0.07 C, which was then the KAPPA in `hibtherm/trim.py`.

## Extracted ladder made each conversion several times slower

The ladder's extraction holds 1889 coupling capacitors among the tap tree's nets and select lines, and Magic lists each finger of a transistor as a device of its own (42 in the OTA against 16 in the schematic, 27 in the element with its 17 dummies). A conversion at tt, 27 C, code 32 took 37 s with the ladder's capacitors removed and had not finished after 5 min of CPU with them (scratch runs of the trim bench's conversion). `tools/reduce_netlist.py` now writes the netlists that the benches simulate: it merges parallel fingers into one device with ng fingers and the summed areas, drops dummies whose terminals are all on one net, and, for the ladder only, adds each coupling capacitor in full to both of its nets as a capacitor to VSSA. The ladder's nets move only with vsense and its select lines are static, so the grounded form holds there. The same conversion then takes 28 s (count 8404, against 8526 on the schematic).

## Conversion transient above its 20 s aim

One conversion at tt, 27 C, code 32 took 28 s of CPU on the reduced extracted core (revision 5466369), against an aim of 20 s. 26 s of 30 s went into loading the devices (ngspice rusage), and a scratch run with the tap tree replaced by a wire took 12.9 s, so the 138 devices of the tree and its select inverters take more than half. KLU (27.3 s), trtol=3 (26.2 s) and a slower enable driver (31 s) were tried on the schematic and dropped. The ladder's base in 64 segments, drawn at the unit row's pitch, costs about 6 s over one base resistor (34.9 s against 28.5 s on the schematic). With rshunt in the conversion deck the same conversion later took 22.1 s (see "Mismatch samples needed the transient fallback at -40 C"). The aim stays unmet, and the README records the CPU of each CI run.

## Mismatch conversions stalled at node vref

In the first extracted trim_mc run, samples 1, 2 and 11 stopped with "timestep too small ... trouble with node vref" during a conversion at -40 C (code 31 or 32, 1.2 V), each at a fixed point of its transient. A 10 pF reference capacitor (instead of 2 pF) cleared sample 1 but not sample 2, and a 1 kOhm source, maxord=2 and a 9 ns step did not clear sample 11. The same sample 11 conversion ran through once rshunt was taken out of the conversion deck, which had been added there only for the operating point. The conversion deck now carries no rshunt, keeps the 10 pF, and runs a stalled transient once more at a 9 ns maximum step, which `stalled_conversions` counts. A second stall fails the bench.

## Supply shift at slow_cold

The trim bench at slow_cold read 2.84 C between 1.08 and 1.32 V at 27 C (1.88 C at tt and 0.96 C at fast_hot), against the 2.0 C limit of supply_shift. At code 32 and 27 C the count rose 0.77 % over the supply range (scratch conversions with the slow_cold models). The converter operating-point bench at slow_cold, -40 C split the loop current's share: the element current rose 3.1 %, which lifted vsense 0.27 % through its current gain, and the OTA's offset moved 0.125 mV (0.22 % of vsense) because pg follows VDDA and the OTA's gain is about 66 dB. The rest, about 0.25 %, is the oscillator's. Attempt 1: the element's mirror leg went from 1.2/1 um to 4/4 um, which halved the element current's change (1.5 %) and cut the count's rise to 0.60 % (scratch conversions, mirror schematic, rest of the core extracted).

Attempt 1 left 2.33 C at slow_cold in CI (revision 47dafdb). The oscillator alone, fed 0.9 uA from an ideal source at ss and 27 C, ran 0.25 % faster at 1.32 V than at 1.08 V. Timing each part of the period showed that nearly all of it was the reset, which shrank from 5.8 to 4.2 ns: the stretch node was discharged by a 0.15/2 um NMOS whose gate sat at VDDA, and the comparator's fall, the input inverter and the reset NAND all get faster with supply. Cascoding or lengthening the OTA's devices was tried in scratch operating points first. A 4 um second stage and 4 um loads cut the offset's move from 184 to 140 uV, which was too little for a drawn block's layout change.

Attempt 2 changed the level buffer. The stretch node is now discharged through a switch by a 1/1 um copy of the comparator's bias (about 1 uA from icmp) into 3.5 fF of MIM, and the input inverter is wider (1.5 and 1 um). The stretch then scales with the charging time, as the comparator's delay does, and it grows with VDDA, which offsets the gate delays that shrink. The oscillator's period moved -0.02 % at ss and 27 C, +0.15 % at tt and +0.30 % at ff and 110 C over the supply range, and the reset became 7.5 ns at ss and 6.3 ns at tt (scratch oscillator runs). Over the whole extracted core at slow_cold, code 9 and 27 C, the count's rise fell from 0.67 % to 0.44 % (scratch conversions). The trim bench then gave 1.50 C of supply shift at slow_cold (`signoff sim signoff/hibtherm.toml trim --corner slow_cold`), so the row is met. Because the dead time changed, the sweep bench was run again at tt: 23.09 counts/K at code 32 and KAPPA 1.61e-4 per kelvin with a fit error of 0.066 C.

### Supply split of the present converter

With the 12/2 um OTA pair and the 6/1 um mirror units, supply_shift is 0.87 C at slow_cold and fast_hot (CI run of revision a4417e5). The converter operating-point bench at slow_cold and code 32 (`signoff sim signoff/hibtherm.toml converter_op --corner slow_cold --at temp=-40,27,110 --at vdd=1.08,1.32`, extracted core) splits the loop current's rise from 1.08 to 1.32 V:

| Temperature | Element current | vsense | OTA offset, share of vsense | Loop current |
|---|---|---|---|---|
| -40 C | +1.21 % | +0.080 % | +0.050 mV, 0.089 % | +0.162 % |
| 27 C | +0.84 % | +0.050 % | +0.065 mV, 0.094 % | +0.136 % |
| 110 C | +0.58 % | +0.033 % | +0.090 mV, 0.104 % | +0.129 % |

At 27 C the OTA's offset is about two thirds of the loop current's rise and the element current, through vsense, a third. A shift of 0.87 C is about 0.25 % of the count, so the oscillator's period makes the other 0.11 % or so. The aim of 1.0 C is met at every corner with this split.

## Start-up at slow_cold, -40 C

With en raised 10 us after VDDA, the converter at slow_cold and -40 C locks into the same oscillation between vi_startup and the OTA that the first cut showed at tt: the ladder current swings by 415 % of its mean until the end of the 35 us run, with the tap 5.6 mV off vsense (startup bench, extracted core). With en rising together with VDDA it starts in 0.1 us. At tt and -40 C case A rings for 11 us before it settles, so the cause is the same loop. The startup bench also stopped measuring at slow_cold and 110 C, where ngspice's meas with rise=last and td failed on a run with a single crossing, so the crossings are now read from the samples. Three attempts at the oscillation were scratch runs of the startup bench at slow_cold, -40 C, none kept:

| Attempt | Case A at slow_cold, -40 C |
|---|---|
| 150 fF of MIM on the detector node d | settles, but only 19.8 us after en, and the element current reverses to -623 nA while it rings |
| 600 fF on d | still ringing at 24 us (20 % ripple) |
| 150 fF on d and on its inverted node db | oscillates (1544 % ripple) |

A slower detector only stretches the ring, so the fix needs a change to how the start-up hands pg to the OTA (a detector with hysteresis, or a pull-down that releases once and stays released until en falls). These three attempts left the startup and element_current rows open at slow_cold, -40 C.

Fixed by a start-up that releases once (spice/vi_startup.sp). While en is high and the hold lasts, a pull-down of two 0.3/2 um devices sets the loop at 3 to 6 uA, a diode-connected mirror unit damps pg, and a 10 kOhm rppd load on the ladder top keeps the tap below vsense, so that the OTA's output stage is on and regulating when the hold ends and the loop slews down to its operating point instead of overshooting to zero current. A 0.3/10 um copy of the mirror current charges 0.2 pF until an inverter trips, 0.6 to 3.6 us after en, and since nothing discharges that node while en is high the release cannot undo itself; en low clears it. A keeper on the timer node and a longer inverter chain were tried first and made the converter's operating point fail to solve at ss, -40 C. With the new start-up on the extracted core: slow_cold 0.128 us at -40 C and 0.054 us at 110 C with at least 142.6 nA of element current (`signoff sim signoff/hibtherm.toml startup --corner slow_cold`, run on revision a81a1c2 with the changes of this note applied); tt 0.035 us at 110 C and at least 150.2 nA; fast_hot 0.023 us and at least 154.0 nA (scratch runs of the same bench). The converter's operating point at slow_cold kept a tap error of 0.224 mV. The planted fault tests/faults/startup_sink_short.patch gates the pull-down's upper device by en, so it never releases; on a patched copy the converter_op bench at tt read a tap error of 381.7 mV against 1 mV.

## Loop bench past its time-out at slow_cold, -40 C

In the CI run of revision e067fd8 the loop bench at slow_cold and -40 C had not finished after the sign-off's 30 min, so phase_margin, one_state and uic_settling had no figure there. Every point of the open-loop pg sweep needed gmin stepping, source stepping and then the transient fallback, because the closed copy's oscillator sits at its balanced point in each dc solution. The sweep now steps pg by 20 mV instead of 4 mV. A single sign change needs no finer grid, and the sweep still counts only when it reaches VDDA.


## Loop bench split for CPU

The uic transient in the loop bench simulated the open copy of the converter too, because the deck holds both. That transient took 104 s of the bench's 124 s per code at tt and 27 C, and 48 s once the open copy was left out (scratch runs). At slow_cold and -40 C the ladder current was within 0.02 % of its operating point 6 us after the uic start at either code. The transient is now a bench of its own (benches/uic.sp) with only the closed converter, 10 us long and averaged over its last 3 us. It took 18 to 30 s per code at slow_cold (`signoff sim signoff/hibtherm.toml uic --corner slow_cold`), with uic_error_pct of at most 0.008 %.

The new level buffer then broke the loop bench at slow_cold and -40 C. Its operating point failed with every node NaN, and with the copy opened at pg held at VSSA instead, the sweep at code 63 had not finished after 15 min of CPU. Both stemmed from the closed copy's oscillator resting at its balanced dc point, which each sweep point solved again. The closed copy's oscillator is now held in reset from the bench, as the open copy's already was. That is close to the state the running oscillator spends nearly all of each period in (an empty capacitor ramping), and the margin did not move (105.93 deg at code 0). The loop bench then took 2 CPU-min for all three temperatures at slow_cold (`signoff sim signoff/hibtherm.toml loop --corner slow_cold`), where its -40 C run alone had taken 12 min of wall time in CI.

## Mismatch samples needed the transient fallback at -40 C

In the CI run of revision 2a30b29, trim_mc sample 13 stopped at its first readback, code 26 at -40 C, because the operating point failed dynamic and true gmin stepping and source stepping, and only ngspice's transient fallback solved it. The same deck on its own failed in the same way. Raising gminsteps and srcsteps to 100 or itl1 to 1000 did not help, nor did a nodeset on pg, vsense and tap, nor the KLU solver. Starting the start-up's timer node at VDDA with a .ic mended sample 13, but in the CI run of revision 607f488 five other samples (2, 6, 7, 18 and 19) then failed at the same readback, because with that node held high the zero-current state is also a solution of the DC problem. With the level buffer of revision a81a1c2 in place of the new one, sample 2's operating point converged by source stepping, so the new stretch path in the buffer makes the DC problem harder, not the start-up. The conversion deck (benches/trim.py) now gives every node 1 TOhm to ground, as the loop and uic benches do, and has no .ic on the timer. In a scratch scan of the operating point alone at -40 C (codes 22, 26 and 29), -10 C and 110 C for the first 20 mismatch seeds at tt, all 100 points converged without the fallback, 99 of them by dynamic gmin stepping. The shunt adds 0.5 pA to the 1 uA that charges the capacitor, and one conversion at tt and 27 C took 22.1 s of CPU with it against 22.8 s without. Sample 2's tap sits 3.1 mV below vsense and sample 13's 1.4 mV, which is the OTA's offset in those draws.

## A uic run read a figure from a transient that had stopped

In the same run the uic bench at slow_cold, -40 C and code 0 stopped at 7.68 us on "timestep too small" at node en, whose 1 kOhm source and 20 fF make a 20 ps time constant. The bench still printed a figure, averaged over what it had. The bench now fails a code whose transient stopped short of 10 us, and en carries 100 fF, a more likely load for the pin and its wire. Both codes then ran to the end at that corner, with the error unchanged at code 63 (0.026 %).

## The reset test counted unknown outputs on a correct counter

The first reset test counted 8220 unknown samples, because Icarus reported `$isunknown({count, done})` as true with both outputs at 0. Each output is now tested on its own, and the count is 0. A copy of the counter with count's reset removed gives 8219.

## Plusargs into array elements

Icarus refused `$value$plusargs` into an array element ("second argument must be a variable"). Each value is now read into a scalar first.

## Reset recovery against osc missed by 0.57 ns

The first flow run's final report gave -0.57 ns of setup slack at the slow corner, on the recovery path from rst_n to the osc-domain registers. The 200 ns bound from clk_ref to osc counted from the clk_ref edge, so it included rst_n's 200 ns input delay. gate_ref is still low when rst_n rises, so every osc-domain register loads its own reset value whatever edge the release lands on. The SDC now has a false path from rst_n to osc with that reason. The worst slacks are then 197.73 ns for setup and 0.093 ns for hold (`signoff sim signoff/hibtherm.toml flow`).

## Model bench: element block failed to solve at ff and 27 C

The element block was first fed from a source that read v(vsense)/v(reference_tap), which divides by zero at Newton's first iteration and needed the transient fallback. The element is now fed from the line and ladder fitted in the previous pass, repeated until the line moves by less than 1e-4 (five passes).

## Model bench: element deck fell back to a transient operating point at tt

The mirror's spare legs were loaded by the OTA and comparator in the element deck. Those legs are now held at 0.25 V.

## Model bench: replica of the ladder leg copied 10 % high

The replica of the ladder's mirror leg had one finger against the extracted leg's four. It now takes w, l and ng from the netlist and its cascode gate from pc, and the copy is within 0.11 %.

## Model bench: the .noise plot held only totals

ngspice keeps each device's contribution only when a points-per-summary count is given, which is now 1. The window integral first used linear 7.6 Hz steps from 1 Hz, which overstated the flicker part of the count-noise estimate by 27 %. The grid now grows geometrically at the bottom, and the tests compare it with a direct sum.

## Model bench: a refused trim stopped the bench

One slow_cold mismatch draw of the model asked for code 0, which the trim refuses. Refused draws are now counted and left out of mc_residual_c, so that the other figures are still judged. At slow_cold the model's slope codes under mismatch reach down to 1.

## Four block parameters did not reproduce the count

With four parameters (PTAT slope, resistor temperature coefficients, the oscillator's current gain and the dead time with its temperature coefficient) the model's count at 27 C and code 32 missed the transistor conversion by -0.90, -0.59 and -1.26 % at tt, slow_cold and fast_hot, so fast_hot failed the 1 % row. The element's straight line does not pass through 0 K (8.4 mV at tt), vsense rises with its current (gain 0.12), and the OTA's offset shifts the tap. The model therefore also takes the element's intercept and current gain and the OTA's offset with its temperature coefficient from the same block simulations, and its count then agrees within 0.06 % at every corner (`signoff sim signoff/hibtherm.toml model`). With the current gain the model's own trim picks codes 24, 8 and 45 at the three corners, and without it 23, 6 and 46.

## Dead time above 2 % of the period

The model bench reads the dead time as 2.44 % of the period at tt, 27 C and code 32 (12.1 ns), 2.49 % at slow_cold and 2.69 % at fast_hot, against the 2 % that the comparator was sized for. About 4.7 ns is the comparator's trip delay and 5.4 ns the level buffer's reset stretch, which was lengthened to hold supply_shift at slow_cold. The trimmed residual rows are met with it, because the trim and KAPPA absorb a dead time that drifts linearly. Not fixed, and the dead_time row stays open. A comparator tail cut to one unit of three raised it to 4.22 % in a scratch oscillator run.

Three attempts were made to bring it below 2 %. Each was judged in scratch oscillator runs, which take the model bench's oscillator deck at tt (model_oscillator.sp, with the mirror set to the model's loop current) and swap in the changed comparator and level buffer. They run at 27 and 110 C, at 1.08, 1.2 and 1.32 V, with tt and with ss transistors and wcs passives. Besides the dead time, each run gives the period's change from 1.08 to 1.32 V, because a period that moves with the supply moves the count the same way.

| Design | Dead time, tt, 27 C, 1.2 V | Period change, 27 C, tt / ss | Period change, 110 C, tt / ss |
|---|---|---|---|
| As built (3 uA tail, 3.5 fF stretch) | 2.44 % | +0.09 % / -0.09 % | +0.22 % / +0.11 % |
| 1: stretch MIM cut to 1.5 fF | 2.22 % | +0.09 % / -0.08 % | +0.37 % / +0.37 % |
| 2: 1 and the input pair halved to 2/0.5 um | 2.10 % | +0.08 % / -0.10 % | +0.41 % / +0.42 % |
| 3: tail 4.5 uA (1.5 times icmp), 2.2 fF stretch | 1.66 % | +0.14 % / -0.03 % | +0.45 % / +0.42 % |

Attempts 1 and 2 missed the row. Attempt 3 met it, and the model bench gave 1.66 % at tt (`signoff sim signoff/hibtherm.toml model sensor --corner tt`). It still did not stand. With XMP3 cut to 0.4 um, so that its current over the sink keeps the old ratio, the trip delay returned to 4.45 ns and the dead time to 2.15 %. The gain was therefore an earlier trip, not a faster comparator. That offset grows with temperature, and at 110 C and 1.08 V the comparator fired before the ramp reached vref, while the shorter reset left 0.8 to 1.6 mV on the capacitor. The trim bench on attempt 3 (`signoff sim signoff/hibtherm.toml trim --corner tt,slow_cold,fast_hot`) lowered supply_shift at slow_cold from 1.50 to 1.19 C, but the worst residual rose to 1.05, 1.64 and 1.54 C at tt, slow_cold and fast_hot, against 0.96, 1.39 and 1.36 C before. These figures use the KAPPA of 1.21e-4 per kelvin that the sweep bench gave for it. The supply current rose from 12.89 to 14.36 uA against the 15 uA limit. Every cut of the stretch or the trip delay made the period follow the supply more at 110 C, so the design keeps the 3 uA tail and the 3.5 fF stretch. The row stays in signoff/pending at 2.44 %. A faster comparator needs more current into node x or a clamp that keeps x off VDDA between trips, and neither was tried.

## Tap ratio moved with temperature at ff_wcs

The crossings run of revision 5466369 read the ladder's tap ratio at code 0 0.234 % above its design value at ff_wcs, against 0.15 %. Each rppd segment has a head resistance of 35 ohm.um per end with a temperature coefficient of -950 ppm/K, against 170 ppm/K for the body. The base segments were 5.78 um long and the unit segments 4.055 um, so the heads took 4.5 % of a base segment and 6.3 % of a unit segment, and the ratio of base to unit resistance moved with temperature. Every segment now has the unit length (4.065 um). The base segments are narrower instead (1.43 um against 2.005 um), because the head and the body both scale with 1/W, so their shares stay equal. The unit width of 2.005 um lets a base width on the 5 nm grid give the base its share within 0.01 %, where 2 um would have left 0.04 % at code 0. A scratch DC run of the schematic ladder at code 0 read the ratio's change from -40 to 110 C as 0.005 % at tt and 0.026 % at ff with bcs passives, against 0.13 % and 0.17 % before. `signoff run signoff/trim_ladder.toml` then read 0.015, 0.002 and 0.117 % at tt, slow_cold and fast_hot, and ladder_dc at the five crossings 0.003 to 0.106 % (`signoff sim crossings/hibtherm_crossings.toml ladder_dc`). The part left at fast_hot grows with VDDA at 110 C, which points at leakage into the tap path from the switch tree. The shorter base segments carry a larger share of head resistance, so R_tap's temperature coefficient fell a little, and the sweep bench at tt then gave 23.26 counts/K at code 32 and KAPPA 1.40e-4 per kelvin with a fit error of 0.066 C (against 1.61e-4 before), which was then the KAPPA in `hibtherm/trim.py`.

## Loop bench found no operating point at ss_bcs

At ss transistors with bcs passives, -40 C and code 63, the loop bench's open-loop sweep of pg found no operating point at its first point, pg = 0, where the mirror is fully on. Gmin stepping, source stepping and the transient fallback all failed, and ngspice aborted the sweep. The sweep now runs from VDDA down to VSSA, so that it starts with the mirror off and each point starts from the last. It read one sign change at both codes at ss_bcs, and one at every corner and temperature of signoff/hibtherm.toml (`signoff sim crossings/hibtherm_crossings.toml loop --corner ss_bcs`, `signoff sim signoff/hibtherm.toml loop`).

## vsense window at the crossings

element_dc feeds the element from VDDA through 2.8 MOhm, so its current follows the supply, and at three crossings vsense/UT fell outside the 2.55 to 2.78 window of signoff/ptat_element.toml. Attempt 1 fed the element as the mirror does instead, 0.2 uA at 27 C and proportional to absolute temperature. vsense/UT then read 2.544 to 2.797 over the five crossings and the three sign-off corners, and missed the window at slow_cold and fast_hot as well (`signoff sim signoff/ptat_element.toml element_dc` with the changed deck). The spread is the element's own, because vsense does not pass through zero at 0 K (8.4 mV at tt) and rises with its current. The window was set with the VDDA feed, so the bench was left as it is.

Attempts 2 and 3 changed the element's unit width on the schematic, M1 six units and M2 and the pull-down one each as drawn, and ran element_dc with the VDDA feed at the five crossings and the three sign-off corners (`signoff sim crossings/hibtherm_crossings.toml element_dc --schematic` and `signoff sim signoff/ptat_element.toml element_dc --schematic`, scratch copies of spice/ptat_element.sp).

| Unit width | vsense/UT, least | vsense/UT, greatest | Spread |
|---|---|---|---|
| 2.5 um (attempt 2) | 2.588 (ff_hot_low) | 2.913 (ff_cold_high) | 0.325 |
| 3.5 um (as drawn) | 2.495 (ff_hot_low) | 2.800 (ff_cold_high) | 0.305 |
| 5 um (attempt 3) | 2.412 (ff_hot_low) | 2.701 (ff_cold_high) | 0.289 |
| 7 um (attempt 3) | 2.344 (ff_hot_low) | 2.624 (ff_cold_high) | 0.280 |

A narrower unit moves the whole range up and a wider one down, while the spread falls only from 0.33 to 0.28 UT. That is more than the window's 0.23 UT, so no unit width holds it at every crossing, and the element stays as drawn. The case stays in signoff/pending with its best figure, 2.495 to 2.800 UT.

## Sensor bench found no operating point at ss_bcs

In the second crossings run, with the equal-length ladder, the sensor bench at ss_bcs (-40 C) failed its operating point in gmin stepping, source stepping and the transient fallback, so conversion had no value there. The conversion deck had met the same failure on mismatch samples at -40 C and was mended by giving every node 1 TOhm to ground. The sensor deck now does the same. It then converted at all five crossings with a count error of -0.32 to 0.87 (`signoff sim crossings/hibtherm_crossings.toml sensor`), and at tt, slow_cold and fast_hot it gave count errors of -0.37, 0.09 and 0.60 (-0.36, 0.11 and 0.60 in the CI run of revision 036ccec) and 12.89 uA at tt (`signoff sim signoff/hibtherm.toml sensor`).

## Operating points at the oscillator's balanced point, again

In the CI run of revision de7a6e4, with the equal-length ladder, converter_op at slow_cold failed its operating point at code 32 (every stepping method and the transient fallback), and the uic bench gave no figure at slow_cold and -40 C, where the operating point at code 0 ended with every node NaN, nor at tt and -40 C, where the transient stopped at 8.2 us on "timestep too small" at node en. Both decks still carried the free oscillator, whose balanced dc point is the loop of high gain described above. A reset before each of converter_op's operating points did not help. converter_op now holds the oscillator leg at the top of its ramp (0.5 V), where that leg has the least headroom, with the comparator on it as the icmp load, and the uic bench holds the oscillator in reset from the bench, as the loop bench does. converter_op then read 143.4, 67.8 and 16.1 mV of headroom at tt, slow_cold and fast_hot, against 143, 68 and 16 mV with the free oscillator in the CI run of revision 036ccec (`signoff sim signoff/hibtherm.toml converter_op`). The uic bench read at most 0.040 % at every corner and temperature, as before, and took 1.7 CPU-min for all nine runs (`signoff sim signoff/hibtherm.toml uic`). In the CI run of revision f9a37ae the element bench, which also carried the free oscillator, needed the transient fallback at slow_cold and took 246 s there against 15 s at the other corners. It now holds the oscillator in reset as well, and printed the same vsense, current gain and follower margins to the last digit shown (68.256, 69.503 and 66.821 mV at 27 C, margins 86.98, 88.26 and 85.75 deg) in 30 s of CPU for the three corners (`signoff sim signoff/hibtherm.toml element`).

## Recovery from a VDDA dip and the counter's error flag

The recovery bench (benches/recovery.sp) powers the converter up with en tied to VDDA through 1 kOhm, lets it settle, takes VDDA to 0.5 V for 10 us with 2 us edges and times the ladder current from the midpoint of VDDA's rising edge, with the startup bench's settling test. The converter came back within 0.8 us at every corner and at -40 and 110 C (`signoff sim signoff/hibtherm.toml recovery`, extracted core with vi_startup and the oscillator on the schematic), so vi_startup was left as it is. It does not need to re-arm. vsense is set by the element's ratio and stays near 47 mV through the dip, and the OTA keeps pg below VDDA, so the loop restarts from the few picoamperes it keeps at 0.5 V. Scratch runs of the same deck at tt with 0.1 us edges (0.05 us at -40 C) and at slow_cold and -40 C with 10 us edges also recovered, the latter with the ladder current back above its settled value by the end of the rising edge.

The first fault planted for the recovery row gated the start-up timer's clear device by en instead of enb. It was not caught: the pull-down and the ladder-top load never released, the OTA still held the tap within 0.7 mV of vsense at 13.1 uA instead of 0.82 uA, and the bench compares the recovered current only with the current before the dip (scratch copy, `signoff sim signoff/hibtherm.toml recovery --corner tt`). That run also took 570 s of CPU at -40 C because of the fast oscillator. The planted fault is now the hold device gated by enb, which leaves the loop at a few nanoamperes and costs about 40 s a run.

On that fault the bench first read 12.0 us, under the limit, for a converter that never started. The second leg of the transient stopped at once because the breakpoint of the first was still set. The deck now deletes it, runs on to 24 us, and prints the run's length as time_us when the current has not settled, so the fault reads 24 us and fails the row.

The counter now counts osc edges in a three-bit Gray code in the osc domain and samples it through two registers on clk_ref. Two clk_ref cycles without a change mark osc as stopped, and en is synchronised the same way. A stop or a low en from the start edge to the hand-back spoils the conversion, which runs its full window and ends with done and error high and count at zero. The hand-back waits at most 16 clk_ref cycles. A stop is judged only after osc has been seen running since reset, because the samples arrive three cycles late and the sensor bench starts its conversion 1.5 us after reset. Until then a silent osc ends the conversion through the time-out. A start edge within about four clk_ref cycles of osc resuming ends with error, which the 20 us start-up after en covers.

The conversion testbench stopped osc between cases, so with the stall check a start 1 to 2 us after osc restarted would have been flagged. osc now runs for 8 clk_ref cycles before each start edge, with the same phase to the window as before. The enable-fall case first ended early, because its en pulse was one branch of a fork with join_any, and the bench then reported the scenario as missing. The pulse now runs in a nested fork. In the d_cosim decks a net named error printed at the start of a line of ngspice's initial solution and tripped the counter test's scan for error lines, so the net is result_error. The planted fault counter_preset_skipped.patch applied only with fuzz after the new lines and was rebased.

With these changes the logic bench reads 0 failures and 0 unknown outputs (`signoff sim signoff/hibtherm.toml logic`), the flow reads 197.67 ns of setup slack, 0.0893 ns of hold slack and 0 route violations (`signoff sim signoff/hibtherm.toml flow`), and the sensor bench reads count errors of -0.37, 0.09 and 0.60 at tt, slow_cold and fast_hot with no error flag (`signoff sim signoff/hibtherm.toml sensor --corner CORNER`, extracted core), as before the change.

## A quieter mirror

The mirror described in this section was built, drawn and measured, and then restored to its 6/1 um units, because the start-up could not be made to work with it and the quieter OTA together (see "The quieter mirror against the start-up" below). Its figures are kept here for the next attempt.

The model bench's .noise estimate gave the mirror 31 % of 9.3 counts rms at tt with a 1 Hz lower bound, nearly all of it flicker of the ladder and oscillator legs' 6/1 um main devices. Those two legs reach the count at full weight, because the loop moves pg to cancel the ladder leg's noise and so carries it into the oscillator leg. Every main unit is now 6/12 um and runs at a gm/ID near 8.4 /V at tt instead of 21 /V, which gives about 51 times less flicker power for each unit at 1 uA (a scratch operating point of one diode-connected device at tt and 27 C read Sfl/ID² of 3.9e-8 and 7.5e-10 /Hz at 1 Hz). The element leg is a fifth of a unit (1.2/12 um) and the cascodes are 8/1 um. The gate capacitance on pg is 3.6 to 3.9 pF over the corners and codes (sum of cgg of every pg device in the converter operating point, schematic).

On the extracted core the model bench (`signoff sim signoff/hibtherm.toml model --corner tt`) gives 7.81 counts rms with the 1 Hz bound and a mirror share of 0.93 %, so the mirror contributes 0.75 counts rms, against 5.2 counts before. The ladder and oscillator legs make 95 % of that, the element leg 5 %. At slow_cold and fast_hot the same bench gives 6.62 and 9.34 counts rms with mirror shares of 1.00 and 0.87 %, which is 0.66 and 0.87 counts from the mirror. From 1 Hz to 1 mHz the flicker integral grows by a factor of about 2.5, which puts the mirror near 1.2 counts rms at 1 mHz. The OTA makes nearly all of the rest.

### Cascode bias from a replica

A unit at a low gm/ID needs more source-drain voltage than the weak-inversion diode of the former bias branch could promise, and its saturation voltage rises when hot, where that diode's voltage falls. pc now comes from a stack fed by a fifth of a unit through an NMOS copy. XMBR is a main unit at a fifth of its width with its gate on pc, so it runs at the legs' own current density in triode, and XMBC is a long, narrow diode that sets how far pc sits below a plain cascode copy. Each main device then keeps its own saturation voltage plus a margin that grows with it. The first try had XMBC at 0.4/1 um, four times the cascodes' density, and left the main devices 10 to 13 mV below their saturation voltage at slow_cold. 0.4/2 um gave about 1 mV of margin, 0.3/3 um 23 to 30 mV and 0.3/8 um 80 to 103 mV, with 164 to 216 mV at fast_hot (scratch operating points at codes 0, 32 and 63, schematic). The drawn 0.3/6 um gives the figures below.

The headroom row now judges each main and cascode device of the legs on its source-drain voltage less the saturation voltage (vdss) of its own operating point, at codes 0, 32 and 63. The extracted netlist renames every device, so `benches/converter_op.py` reads the device names from the netlist that signoff hands it and adds one margin line for each to `benches/converter_op.sp`. The bias branch is left out, because XMBR works in triode by design.

| Corner | Least margin | Netlist |
|---|---|---|
| tt | 79.6 mV | extracted core |
| slow_cold | 54.2 mV | extracted core |
| fast_hot | 112.4 mV | extracted core |

These come from `signoff sim signoff/hibtherm.toml converter_op --corner CORNER`. The least margin is on the oscillator leg's main device at code 63 at every corner. At ss, -40 C and 1.08 V the oscillator's cascode keeps 224 mV over its saturation voltage with the capacitor held at 0.5 V.

### Supply sensitivity of the element leg

The element leg stays without a cascode. At slow_cold and code 0 the follower lifts ielem to 0.83 V, which leaves 0.25 V across the leg against a saturation voltage of 0.19 V for the main device alone. The 12 um channel holds its current instead. From 1.08 to 1.32 V at slow_cold, -40 C and code 32, vsense rose 0.060 mV with the former mirror and 0.022 mV with the new one (converter_op with `--at vdd=1.08,1.32`, former mirror on its schematic, new mirror extracted). The OTA's offset moved 0.14 mV over the same range, so it is now the larger part of the loop current's supply dependence. pg follows VDDA one for one, so the OTA's output must swing 0.24 V over the supply range, and its finite gain shows up as that offset.

On the extracted core the trim bench at slow_cold (`signoff sim signoff/hibtherm.toml trim --corner slow_cold`) gives supply_shift_c = 1.47 C at 27 C and residual_c = 1.74 C. From 1.08 to 1.32 V the reading moved 1.36 C at -40 C, against 1.52 C before, and 1.51 C at 30 C, against 1.47 C. The element leg's share of the shift is gone, but the aim of 1.0 C is not reached, because the rest comes from the OTA's offset and the oscillator. At tt the same bench gives supply_shift_c = 0.63 C, residual_c = 0.89 C and code 29 (`signoff sim signoff/hibtherm.toml trim --corner tt`, extracted core).

### Start-up timer after the new units

vi_startup senses pg with a 0.3/10 um device that was sized as 1/200 of a 6/1 um unit. Against a 6/12 um unit it carries about 1/17, so the start-up releases about ten times sooner. At slow_cold and -40 C with en rising after VDDA (case A) the loop then settled at 19 nA with the tap 46 mV below vsense, and the startup and element_current rows had no value there (`signoff sim signoff/hibtherm.toml startup --corner slow_cold`). Scratch runs of the same bench with the sense device at 0.15/60 um and 0.15/120 um settled both cases in 0.62 us, with a least element current of 53 nA and 100.3 nA. The start-up is not part of the mirror, so it is left as it is and the two rows are listed in signoff/pending.

### Bend of the trimmed error at fast_hot

A scratch DC sweep of the converter from 30 to 110 C at fast_hot (ff, bcs passives, 1.32 V, code 45, oscillator leg held at 0.25 V, schematic) printed each candidate as a share of the loop current. Each was then turned into a reading error by multiplying by the absolute temperature and taking away the straight line through 30 and 90 C, as the trim does.

| Candidate | Share at 30 C | Share at 90 C | Share at 110 C | Error at 110 C off the line |
|---|---|---|---|---|
| OTA offset, (v(tap) - v(vsense))/v(vsense) | 0.88 % | 1.05 % | 1.33 % | +0.91 C |
| leakage of the timing capacitor's reset switch at 0.25 V | -0.014 % | -0.14 % | -0.26 % | -0.35 C |
| oscillator leg against ladder leg, new mirror | -18 ppm | -23 ppm | -50 ppm | -0.01 C |
| oscillator leg against ladder leg, former mirror | | -93 ppm | -117 ppm | about -0.01 C |
| gate current onto vsense | -19 ppm | -19 ppm | -19 ppm | none |

The bend is the OTA's input offset, which grows faster than linearly above 90 C at ff. The reset switch's leakage bends the other way by about a third as much. The mirror's copy ratio moves by 24 ppm between 90 and 110 C with either mirror, so the mirror is not the cause. Removing the OTA's three power-down devices from a scratch copy left the offset's bend as it was (+1.03 C), so it comes from the OTA's core. Its growth follows the OTA's gain, which falls as it heats: at fast_hot the loop bench reads a DC loop gain of 54.1 dB at 27 C and 49.3 dB at 110 C at code 0, and a tap error of 0.61 and 1.31 mV at code 63 (`signoff sim signoff/hibtherm.toml loop --corner fast_hot`, extracted core). The OTA is being redesigned on its own, and nothing was changed there.

The new mirror moves pg, the OTA's output, and the sweep read a smaller offset bend with it (0.29 mV from 90 to 110 C against 0.44 mV with the former mirror, both on their schematics). The trim bench at fast_hot on the extracted core (`signoff sim signoff/hibtherm.toml trim --corner fast_hot`) now reads -0.16, -0.16 and -0.44 C at 90 C and 0.06, 0.26 and 0.14 C at 110 C at 1.08, 1.2 and 1.32 V, so the step from 90 to 110 C is 0.22 to 0.59 C, against about 0.8 C before. residual_c is 0.65 C there, at -40 C and 1.2 V, and supply_shift_c 0.16 C.

## Quieter OTA: input pair area against gate current

The model bench estimated 9.28 counts rms per conversion at tt from 1 Hz, and the OTA gave 68.4 % of the variance, 50.7 % from its 2/1 um input pair and 17.6 % from its 1/2 um loads (`signoff sim signoff/hibtherm.toml model --corner tt --schematic`, revision aa35dd8). The pair's flicker referred to the count fell with 1/(W·L) and did not depend on the pair's W/L at a fixed area (scratch .noise of the model bench's loop deck at tt, 24 to 150 um² a side).

Three attempts failed before the present design.

1. Loads degenerated by about 70 mV across a 467 kOhm rppd in each source (0.5 um wide, 900 um long in 15 bends), with a 24/5 um pair. The loop deck's operating point at tt landed in a second, latched state: pg at 0.655 V, 125 uA from VDDA and 2.6 uA in the tail, nine times its design value. The drop across a degeneration resistor grows with the bias current, which comes from the mirror, so at a high enough current the diode side pushes its pair device into triode, the copy side holds x above the second stage's threshold, and the OTA drives pg down instead of up. Any degeneration resistor gives such a state at some current, and vi_startup passes through high currents while it pulls pg down, so the loads are not degenerated. Their flicker is cut by area instead (6/18 um, 108 um² a side, W/L of 1/3, against 2 um² before). The model bench's mismatch reader also expects each load's source on VSSA.
2. A pair of 100 to 150 um² a side. The gate current of the inn device at ff and 110 C, mostly gate-to-source overlap tunnelling, was 60 to 89 pA, 0.022 to 0.033 % of the 0.275 uA element current, against 0.01 %. With the pair's n-well on its source the current halved, but at ff and 110 C the pair then has only about 0.19 V of source-gate voltage, which cannot hold both the pair and the loads above 4 UT of drain voltage. A well biased one PMOS diode above the source gave back that headroom but cut the gate current only by a quarter. From 8 to 36 um² a side the gate current at ff and 110 C was about 8.5 pA + 0.65 pA/um², so the pair is 12/2 um (24 um² a side) with its well on VDDA.
3. Loads of 10/30 um (300 um² a side) and a 6 pF Miller capacitor. The m node then carries about 6 pF of gate, and its pole sits near the loop's crossover. After a uic start the loop overshot pg to 0.92 V and took 18 us to recover, so uic_settling read 1.82 % at tt and 110 C, and 93 % with a 3 pF capacitor (`signoff sim signoff/hibtherm.toml uic --corner tt --schematic`). The 6/18 um loads met it at 0.005 %.

The Miller capacitor is now 3 pF (45 × 45 um). With 8 pF added on pg the loop bench's margin is at least 82 deg at every corner, and with the new mirror's larger gates at least 88 deg (scratch copies of the loop deck, schematic). The second stage keeps its 1.8 uA, and its NMOS (24/6 um) runs at the loads' current density so that x sits at m. The open-loop gain rose from 61.5, 56.0 and 63.9 dB to 70.7, 59.9 and 72.6 dB at tt, fast_hot and slow_cold (`signoff sim signoff/vi_ota.toml ota_dc --schematic`).

| Figure, schematic | Before | After |
|---|---|---|
| Count noise at tt, from 1 Hz (model bench) | 9.28 counts | 5.54 counts |
| OTA share at tt | 68.4 % | 12.4 % (1.95 counts) |
| OTA share at slow_cold / fast_hot | | 11.8 % / 13.1 % (1.67 / 2.31 counts) |
| inn gate current at ff, 110 C (element bench, scratch copy printing 110 C) | | 25.4 pA, 0.0092 % |
| Supply current at tt (sensor bench) | 12.89 uA | 13.06 uA |

The table's figures and the open-loop gains above were taken with a 24/6 um second-stage NMOS. At ff that device left x 18 mV below m, and with the loads near 4 UT of drain voltage when hot, the OTA's offset rose 0.35 mV above its line through 30 and 90 C at 110 C and 1.32 V (scratch loop deck, schematic), 0.04 mV more than the first design's. The trim bench at fast_hot on the extracted core then read a residual of 1.52 C, at 110 C and 1.08 V, with the errors at 110 C 1.1 to 1.4 C above those at 90 C. This offset is the OTA's part of the bend of the trimmed error above 90 C at fast_hot. A 20/6 um device puts x within 1.1 mV of m from 30 to 110 C and keeps the offset within 0.02 mV of its line. The trim bench at fast_hot then read 1.44 C, with the 110 C errors 0.75 to 0.91 C below those at 90 C, so what remains of the bend comes from other blocks and has the other sign (`signoff sim signoff/hibtherm.toml trim --corner fast_hot`, extracted). supply_shift read 0.87 C at fast_hot with both devices, and 0.04 C at tt and 0.83 C at slow_cold with the 24/6 um device.

With the 20/6 um device and the extracted OTA, `signoff run signoff/vi_ota.toml` gives 70.6, 72.4 and 63.7 dB at tt, slow_cold and fast_hot. At tt the loop bench read a margin of at least 110.2 deg with crossovers near 430 kHz, and the model bench 5.58 counts with the OTA's share at 12.1 % (1.94 counts), both on the extracted core (`signoff sim signoff/hibtherm.toml loop --corner tt` and `signoff sim signoff/hibtherm.toml model --corner tt`).

The OTA's 1.95 counts at tt is above the 1.1 counts that its half of a 2.5-count budget at 1 mHz allows. Meeting both the noise budget and the 0.01 % gate current with a plain thin-oxide pair is not possible at ff and 110 C, so either the gate current limit is restated or the OTA is chopped.

The area route was taken because it changes no block's interface and keeps the converter continuous in time. Chopping the OTA and swapping the ladder and oscillator legs at clk_ref/8 would need a chopper in vi_ota, a second layout of it, a clock from the counter and a noise estimate for a clocked circuit, which ngspice's .noise cannot give directly. It is the route still open for count_noise and noise_residual, which stay in signoff/pending after three recorded attempts on the OTA and one on the mirror's start-up.

In the first layout the load row, 118 um long with ties at its ends only, failed LU.b (N+ active more than 20 um from a substrate tie). A ptap1 now sits on the row's VSSA rail above each unit.

## The quieter mirror against the start-up

With the 6/12 um mirror units and the OTA's 3 pF Miller capacitor together, the start-up released too early at slow_cold and -40 C when en rose 10 us after VDDA. When en rises and pg falls by about 0.6 V, the Miller capacitor pushes x, the OTA's first-stage output, to about -0.45 V, and the tail current must charge about 4 pF back over the second stage's threshold. With the release at 2.3 us, x was still at -0.21 V, the output stage was cut off and the loop fell to its zero-current state with the tap 47 mV below vsense (`signoff sim signoff/hibtherm.toml startup --corner slow_cold`, scratch run with every node saved). Three start-ups were tried on that pair of blocks:

| Start-up | startup at slow_cold | uic_settling at tt | recovery at slow_cold |
|---|---|---|---|
| sense device 0.15/120 um | case A unsettled at 110 C | 10.9 to 393 % | not run |
| sense device 0.15/40 um | case A unsettled at -40 C | 0.45 to 1.29 % | not run |
| sense device 0.15/120 um, pull-down 0.6/2 um, damping diode 6/12 um, load 1/13 um | 0.45 us, 154.9 nA | 1.39 to 5.79 % | 24 us, unsettled |

The first two are scratch runs of `signoff sim signoff/hibtherm.toml startup --corner slow_cold` and `uic --corner tt`, the third the same benches and `recovery --corner slow_cold`. The third met the start-up rows, but the loop then needs about 12 us to settle after en, so the uic bench's window from 7 to 10 us after a uic start and the recovery bench's current before the dip both fall inside the hold. A start-up that releases as soon as x has crossed the threshold, instead of after a fixed time, is needed before the quieter mirror can come back. Until then the mirror keeps its 6/1 um units and its weak-inversion bias branch, with which the OTA's redesign met every start-up, uic and recovery row.

A fourth start-up was built in copies of vi_startup and vi_ota with the 6/12 um units. The copy of vi_ota brings x out as a port. During the hold, a source follower in vi_startup keeps x from being thrown below VSSA, and the timer only runs once a small NMOS on x sinks more than a 1/133 copy of a mirror unit, so the hold cannot end before the OTA's output stage conducts. The damping diode became a 6/12 um unit, so that it still matches one leg. In scratch runs of the startup bench at slow_cold with case A, x came back from -0.35 V within 1.3 us, and the loop released about 4 us after en and settled about 3 us later. On the schematic the three benches then read:

| Bench, schematic | tt | slow_cold | fast_hot |
|---|---|---|---|
| startup, worst time | 0.49 us | 0.82 us | 0.33 us |
| element_current, least | 187 nA | 170 nA | 209 nA |
| uic_settling, worst | 0.42 % | 2.73 % | 0.040 % |
| recovery, worst | 0.88 us | unsettled | 0.79 us |

These come from `signoff sim signoff/hibtherm.toml startup|uic|recovery --corner CORNER --schematic` with those copies in place. Both failures at slow_cold have one cause, a slow tail after any start with excess current. During the hold the loop runs at 5 to 8 uA, which lifts ielem to about 0.98 V and pulls pc to about 0.05 V. The element leg's 1.2/12 um device then has about 0.1 V across it, below its saturation voltage of about 0.19 V, and ielem and pc recover with time constants near 1.2 us. The ladder current was still 5 % high 7 us after a uic start at -40 C and code 63, and the recovery bench's current before the dip was 1.7 % above its value after the return, so that run never counted as settled. The tail stayed the same with a 100 kOhm load on top, a pull-down of a quarter the strength, or a damping diode of four units, because the OTA itself holds pg low while the tap sits below vsense. With the 6/1 um units and the weak load, the same start-up had not released 12 us after a uic start in one trial, because the OTA then held x low and the timer stayed gated, so the strong 10 kOhm load is needed as long as the timer is gated on x.

The quieter mirror needs the element leg to keep its saturation at slow_cold, for example through a lower follower voltage in ptat_element, before it can come back. The mirror therefore keeps its 6/1 um units, and vi_startup and vi_ota are as before.

The startup bench read exactly 0 for iemin in a first pass that ended below 90 % of the current, because the window then started at its own end, and signoff voids such a run. Both windows now start no later than the settling window, which leaves every settled figure as it was.

## Transient fallback in the loop bench at slow_cold

With the quieter OTA, the loop bench's closed-loop operating point at slow_cold, -40 C and code 63, and the two that follow it for the ac analyses, needed ngspice's transient fallback (`direct_operating_point` read 3, `signoff sim signoff/hibtherm.toml loop --corner slow_cold`). Every other corner and temperature read 0, and the margins and sign changes were measured as usual (114 deg there). Three changes to the deck were tried on scratch copies at slow_cold and -40 C: itl1=400 with gminsteps=50 and a nodeset of pg at VDDA - 0.45 V and vsense and tap at 50 mV each raised the count to 8, and srcsteps=40 made the operating point fail outright. The row stays open in signoff/pending.

The element bench's follower-loop operating points at the same corner, temperature and code take the same fallback, as its deck's comments say, and signoff prints a note for that bench in every CI run (revision ff5f891 among them). Its crossover check fails a run that settles without element current, and the pending row for direct_operating_point names this bench too.

In the same run the recovery bench at slow_cold and -40 C stopped on "timestep too small" at node en, 8.7 us into power-up. en now carries 1 pF, as in the startup bench, instead of 100 fF, and the run then read 0.92 us (`signoff sim signoff/hibtherm.toml recovery --corner slow_cold`, scratch copy).

In the CI run of revision cb0c4b8 the planted fault tests/faults/startup_hold_polarity.patch was not counted as caught, because the patched recovery bench at slow_cold and -40 C read iemin as exactly 0 over an empty window, and signoff voided the run. The recovery bench now starts that window no later than its settling window, as the startup bench does. The patched copy then read 24 us at -40 and 110 C, and the unpatched bench 0.76 and 0.92 us as before (`signoff sim signoff/hibtherm.toml recovery --corner slow_cold`).

## First command without PDK_ROOT

`make reading` in a fresh clone with only HOME and PATH set stopped in the layout build with "the kit has no PCell pmos", because the Makefile took the kit's KLayout set-up from PDK_ROOT and nothing set it outside .ci/run. The Makefile now defaults PDK_ROOT to /opt/pdk, as .ci/run does, and layout/build.sh stops with a message naming the path when the kit's KLayout set-up is missing. The same command then printed trimmed_reading_c = 27 at the tt codes 23 and -6964 (fresh clone of ff5f891, schematic leaves with the extracted core).

## Start-up layout

vi_startup is drawn as one PMOS row under the vdda rail and one NMOS row over the vssa rail, with six Metal2 tracks between them. The 26 um load resistor lies straight along the vssa rail, and the 0.2 pF timing capacitor sits over the middle of both rows with its bottom plate taken down to that rail. The first DRC run failed on two rules:

- NBL.a at the two end well ties. The kit's deck derives a buried layer from any wide NWell, and an ntap1 placed across that layer's corner left a notch narrower than 1 um. The end ties were moved inside it.
- M2.b between two via pads on the d track, 0.02 um apart. The tracks are now drawn as wide as the pads (0.38 um).

The release time on the extracted layout, from `signoff run signoff/vi_startup.toml`, is given below. In this bench only the block's own pull-down lowers pg during the hold, since no OTA drives pg.

| Corner | Release, extracted | Release, schematic with the former wire loads |
|---|---|---|
| tt | 2.89 us | 2.76 us |
| slow_cold | 4.25 us | 4.07 us |
| fast_hot | 2.16 us | 2.05 us |

The schematic column comes from `signoff sim signoff/vi_startup.toml startup_release --corner CORNER --schematic`, run before the wire loads were removed. The figure depends little on the load of pg. With 1 and 8 pF instead of 4 pF, the extracted block released after 4.10 and 4.48 us at slow_cold and after 2.09 and 2.28 us at fast_hot (`signoff sim signoff/vi_startup.toml startup_release --corner CORNER --at cpg=1p,8p`).

Until the layout key is added, the models configuration simulates the start-up's schematic without wire loads. The converter's startup bench still met both of its rows at slow_cold in that state, with 0.119 us as the worst time to 90 % of the ladder current and 143 nA as the least element current (`signoff sim signoff/hibtherm.toml startup --corner slow_cold`, with the start-up, comparator, oscillator core and level buffer from their schematics).

## Level buffer layout

The level buffer is drawn in two rows of 17.4 by 6.9 um, one column for each stage from the input inverter on the left to the output driver on the right, with its stretch MIM above the delay inverter. Its own configuration, signoff/level_buffer.toml, judges the reset stretch on the extracted netlist. The stretch is the time from the release of in to the fall of outb, with in driven by a pulse of half the supply through 10 kOhm, bias fed 3 uA into a diode like the comparator's, outb loaded by the reset switch and out by 10 fF. It must be at least 2.5 ns, five time constants of the reset switch at ss, and at most the whole 10 ns dead-time budget.

The first extraction put 2.45 fF of wiring on d1 against the 1 fF estimate, and the stretch rose by 22 to 28 % over the schematic with its estimates. In scratch extractions with and without them, the via stack, the TopMetal1 strap and the MIM's edges made about 0.9 fF of it. Because the kit's TopMetal1 must be 1.64 um wide and must cover the top plate, a strap to a small MIM still lies over the bottom plate's margin. The channel between the rows was narrowed from 2.9 to 1.4 um (inb now runs on Metal3 over the PMOS row and outb leaves below the NMOS row), which cut the wiring on d1 to 2.07 fF, 0.45 fF of it to vdda through the well under XMP2 and XMP3. The MIM was then reduced to 1.27 by 1.27 um (2.6 fF), and the extracted stretch is within 2.1 % of the schematic with its estimates at every corner. A 1.15 um MIM, the kit's least area, read 5 to 8 % short. Note that the schematic alone now has 2 fF less on d1 than before (1 fF less MIM and no estimate), so a simulation of the schematic without the layout reads a stretch about 23 % short until the configuration that uses it takes the layout.

| Reset stretch | tt | slow_cold | fast_hot |
|---|---|---|---|
| Schematic of revision e9b2fc8, 3.5 fF MIM and 1 fF on d1 | 3.52 ns | 4.86 ns | 3.26 ns |
| Extracted, first layout, 3.5 fF MIM and 2.45 fF on d1 | 4.48 ns | 5.91 ns | 4.17 ns |
| Extracted, as drawn, 2.6 fF MIM and 2.07 fF on d1 | 3.58 ns | 4.80 ns | 3.33 ns |
| Schematic alone, 2.6 fF MIM and no wiring | 2.69 ns | 3.65 ns | 2.51 ns |

The extracted rows come from `signoff run signoff/level_buffer.toml`, and the schematic rows from `signoff sim signoff/level_buffer.toml buffer_reset --corner CORNER --schematic`, the first with that revision's spice/level_buffer.sp in a scratch copy of the configuration.

The stretch is meant to rise with VDDA, but at slow_cold (-40 C) it falls. The extracted stretch reads 4.80 ns at 1.08 V and 4.22 ns at 1.32 V (stretch row reset_stretch_supply), and the schematic of revision e9b2fc8 4.86 and 4.19 ns in the same bench. In scratch oscillator runs of the schematic comparator, osc_core and level buffer of that revision, fed 1 uA and 3 uA from ideal sources, the whole reset at slow_cold fell from 7.35 ns at 1.08 V to 6.11 ns at 1.32 V, while it rose from 5.42 to 5.55 ns at tt and from 4.80 to 5.51 ns at fast_hot. The comparator's output peaked at 0.54 to 0.72 V in those runs. Nothing was changed for it here, since the drawn buffer keeps the schematic's behaviour.

Other failures met while drawing:

- The first DRC run failed NBL.a at the well ties. The KLayout deck derives a buried layer from any NWell more than 3 um across, and with a 3.5 um well that band left slivers beside the ties' own nBuLay. The well is now 2.9 um tall, with the ties in line with the top of the vdda rail.
- M1.e failed where the sink-to-switch bar ran 0.2 um from the vssa rail over more than 1 um. The bar was raised to leave 0.25 um.
- LVS first found ds and n4 on vssa, because the column helper took every NMOS source to the rail. The switch and the upper NAND transistor now keep their sources off the rail.
- TM1.a failed when the strap stopped short of the MIM's top plate, which the kit draws 1.26 um wide for small MIMs. The strap now covers the whole plate.
- With a fixed 0.6 V input the bench found no outb pulse at slow_cold and 1.32 V, because the input inverter did not trip. The pulse now peaks at half the supply, near what the comparator gives.

## Drawn comparator and its trip delay

The comparator is drawn by layout/comparator.py in 17.7 x 12.7 um. The input pair is one row of dummy, B, A, A, B and dummy (A on inp, B on inn), and each unit has two 1 um fingers around a shared drain, so XMN1 and XMN2 are now four-finger devices in the schematic too. XMP1 and XMP2 sit side by side in one orientation between two dummies, with XMP3 beside them. The block's own row, trip_delay in signoff/comparator.toml, times out from the moment inp ramps through inn at 1 V/us until out crosses the level buffer's inverter threshold, at 27 C and each corner's process and supply. Its 5 ns limit is half of the 10 ns of dead time that 2 % of the 500 ns period allows.

| Trip delay | tt | slow_cold | fast_hot |
|---|---|---|---|
| Schematic without wire loads | 3.51 ns | 3.70 ns | 3.33 ns |
| First layout, extracted | | 5.07 to 5.38 ns over the three corners | |
| Present layout, extracted | 4.71 ns | 4.90 ns | 4.53 ns |

The schematic figures come from `signoff sim signoff/comparator.toml comparator_trip --corner CORNER --schematic`, the layout figures from `signoff run signoff/comparator.toml`.

The first layout missed the row because of its wiring, about 2.7 fF on x and 2.3 fF on out against the 1 and 2 fF that the schematic had estimated. Moving x to the inner units and sharing each unit's drain between two fingers shortened x's drain bar and cut its drain area to about half, but left the delay at 5.41 ns at slow_cold. In that layout, deleting the capacitors of x or of out from the extracted netlist took 1.6 or 0.9 ns off at slow_cold. Deleting the 0.33 fF between x and y took 0.23 ns off, about twice as much per femtofarad as x's 0.67 fF to vdda, because y moves against x (scratch runs of the trip deck). The delay came down with shorter and better separated wires. XMS now sits under XMP3, so out drops straight to it, and the out pad is taken from the load row. The inn line runs between the two drain bars, which lowers the load row by 0.8 um, and out's riser is about 1.9 um from x's. The coupling from x to out fell from 0.23 to 0.12 fF, and slow_cold went from 5.28 to 4.90 ns.

The kit's rule deck derives a buried layer from every NWell wider than 3 um in both directions (the well shrunk by 1.5 um and grown by 0.5 um). The first well was 3.3 um tall, and next to the ntap its derived layer was narrower than 1 um, so NBL.a failed. The load row's well is now 2.97 um tall, with its ntap beside XMP3.

With a layout key in signoff/hibtherm.toml that pointed at signoff's own extraction, the model bench stopped with "4 devices match the pair device on inp, expected one". Its mismatch reader needs the fingers merged and the dummies dropped, as for the core blocks, so the key must name build/reduced/comparator.spice from tools/reduce_netlist.py, and the Makefile's extracted target must list the comparator. On that netlist the trip delay read 4.44 ns at tt and 4.64 ns at slow_cold, against 4.71 and 4.90 ns on signoff's extraction (scratch runs of the trip deck).

## Dead time, fourth attempt

With the drawn comparator the model bench reads a dead time of 2.44 % at tt (12.28 ns), and the sensor bench a supply current of 12.75 uA. Both figures come from `signoff sim signoff/hibtherm.toml model --corner tt` and `sensor --corner tt` with a temporary layout key for the comparator on build/reduced/comparator.spice. In the oscillator at tt and 27 C, x is at 1.02 V 20 ns before the ramp crosses vref and at 0.73 V when it does, and out crosses the inverter threshold 4.4 ns later. A DC sweep puts that crossing 1.6 mV before vref. x is therefore not held at VDDA before a trip, and the delay is set by the bandwidth of the two stages rather than by a slew from VDDA.

The two routes named under "Dead time above 2 % of the period" were tried with the drawn comparator's extracted netlist and its sizes changed. The dead time and the period's change from 1.08 to 1.32 V come from scratch oscillator runs as in the earlier attempts, and the rows marked model from the model bench at tt. The offset is the input at which out crosses the threshold in a DC sweep of the trip deck at tt.

| Design | Dead time, tt, 27 C | Offset | Period change, 27 C, tt / ss | Period change, 110 C, tt / ss | Supply current, tt |
|---|---|---|---|---|---|
| As drawn | 2.44 % (model) | -1.58 mV | +0.10 % / -0.08 % | +0.23 % / +0.11 % | 12.75 uA |
| PMOS clamp 0.3/0.13 um from x to tail, gate on icmp, tail and sink 1.25 times | 2.03 % | -1.91 mV | broken at tt and 1.32 V (2.19 ns of dead time) | no oscillation at tt and 1.32 V | not run |
| PMOS clamp 1 to 4 um wide from x to tail, gate on y | 2.54 to 2.86 % | -1.58 mV | not run | not run | not run |
| Tail and sink 1.5 times (4.5 and 2.25 uA) | 2.11 % (model) | -1.40 mV | +0.06 % / -0.11 % | +0.22 % / +0.11 % | 14.20 uA |
| Tail and sink 2 times (6 and 3 uA) | 1.96 % (model) | -1.24 mV | +0.03 % / -0.13 % | +0.21 % / +0.11 % | 15.79 uA |

A clamp whose gate is on icmp holds x near icmp plus a PMOS threshold, about 0.8 V, which does not follow VDDA. At 1.32 V that is close to XMP3's turn-on, and the oscillator failed there. A clamp referred to y is off near the trip and only adds capacitance to x. More current in the tail and in XMS, with XMP3 kept at 0.6 um, made the comparator faster without an earlier trip, and unlike attempts 1 to 3 it did not make the period follow the supply more. Only twice the current met 2 %, and it needs 15.79 uA against the 15 uA limit. The drawn comparator is kept with its 3 uA tail, and the dead_time row stays in signoff/pending. The dead time could still be cut by a smaller load on out, where the level buffer's input inverter is most of the capacitance, or by current taken from another block.

## Analog top

`layout/hibtherm_analog.py` places the eight drawn leaves in three rows and joins them with straight wires: horizontal runs on Metal3 and vertical runs on Metal4, with a via stack at each corner and at each port. The trim ladder is on top, the PTAT element and the OTA below it, and the start-up, mirror, comparator, level buffer and timing capacitor in the bottom row. vsense and tap run side by side between two Metal3 shields on VSSA above the OTA, and turn down to the OTA's inputs between two Metal4 shields on VSSA. iosc, rst and osc_out stay in the bottom row and the channel above it. A port inside a leaf is reached at the point of its own metal nearest its label from which a via stack clears the leaf's other metal by 0.23 um. The macro is 224.1 x 214.5 um. `signoff run signoff/hibtherm_analog.toml` gives zero DRC errors and an LVS match against spice/hibtherm_analog.sp.

The first join to the OTA's vssa landed on its left Metal1 bar 25 um below the top rail, and LVS then reported a load device of the OTA that reached VSSA only through the substrate. Joined 5 um higher, beside the vssa rail, it matched.

The extracted top carries the wiring between the leaves, which the models configuration does not: spice/hibtherm_analog.sp must hold only the leaves for LVS, so the estimated wire loads that the benches repeated were dropped with it, and each leaf's own wiring comes from its extracted netlist. The table is the top's extraction (`signoff extract signoff/hibtherm_analog.toml hibtherm_analog`) less the port capacitance of each leaf's own extraction.

| Net | Wiring between leaves | Estimate it replaces |
|---|---|---|
| vsense | 8.7 fF | 5 fF |
| tap | 9.6 fF | 5 fF |
| pg | 18.3 fF | 10 fF |
| top | 27.8 fF | 5 fF |
| iosc | 16.7 fF | 5 fF |
| icmp | 14.4 fF | 5 fF |
| iota, ielem, en | 8.5, 19.5, 23.2 fF | none |
| trip, rst, osc_out | 1.0, 0.6, 1.5 fF | 2 fF on trip |

Only iosc reaches the count, as 1.7 % more timing capacitance. The trim bench runs the leaves without this wiring, so no trimmed row includes it. The top's own row converts once at tt, 27 C and mid codes on the whole extracted macro: the 32-cycle window reads 62.24 cycles (count 8064), where the sensor bench of the models configuration reads 63.69 (count 8192), 2.3 % fewer (both in .ci/run of revision 28609f1, extracted layouts).

Before the oscillator's layout keys went into the models configuration, one conversion at tt, 27 C and code 32 (13 us, 25 edges) was timed in ngspice from the conversion deck: 31.1 s of transient CPU with the four new leaves extracted, against 32.0 s with them on the schematic, the two run side by side. With their reduced netlists in the final configuration the same conversion took 30.7 s (31.7 s of CPU in all). Their netlists add 131 capacitors and 40 devices to the core's 521 and 328, so no transient per mismatch sample was cut and no parasitic was merged for CPU. Their coupling was grounded later for another reason ("Stalls with the extracted oscillator").

The three planted faults in the start-up and the timing capacitor patched only the schematics. With those leaves simulated from their layouts, such a patch leaves the simulated netlist as it was and the extraction's LVS refuses it, so each fault now patches the layout script in the same way, and its build remakes the extracted leaves (`make extracted`). For the hold device, the gates of the enable inverter and the hold device are taken to their tracks 0.75 um to the left of their contacts, because straight down they would meet the gate runs of the NMOS below them.

## Stalls with the extracted oscillator

The first CI run with all eight leaves extracted (revision cadec3d) lost three runs to "timestep too small": the startup bench at tt and -40 C (at 5.0 us), mismatch sample 7 of trim_mc (at a -10 C conversion, at both the 10 and the 9 ns step), and the recovery bench at slow_cold and 110 C under the planted hold-polarity fault. Each named node en, which the benches fed through 100 Ohm or 1 kOhm. In a scratch run of the failing startup case the stop came as the comparator's output rose through the level buffer's threshold, and it moved to node vref when en was driven directly, so the named node is not the cause. Almost any change to the netlist moved the stop off that point: grounding the coupling of the comparator or of the level buffer, or of both, putting back the old 5 fF wire estimates, driving en directly, or taking the start-up from its schematic. itl4=50, maxord=2 and rshunt did not.

One failing point does not show a cause. Three changes were tried first, each removing a known trouble spot: en driven with no resistance in every transient bench, so that it is no longer a node of the solution, the start-up's coupling capacitors grounded as the ladder's are (all its nets hold still after the release), and in the oscillator's leaves only the coupling capacitors below 0.1 fF grounded. The trim and model benches also try a 7 ns step after the 9 ns one. The next CI run (revision 97fd4e0) still lost two runs, the sensor bench at slow_cold (at 35.3 us) and the recovery bench at tt and -40 C (at 28.0 us, node vref), both while the oscillator ran.

The models configuration therefore grounds every coupling capacitor of the comparator, osc_core and level_buffer as well (`reduce_netlist.py --grounded`), which brings the oscillator back to the grounded wiring under which the schematic oscillator ran through the three CI runs before this work. The switching nets then carry their whole wiring capacitance to ground, but the Miller effect between them is lost. That makes the oscillator a little faster: the model bench reads a dead time of 2.12 % at tt, against 2.26 % with every coupling kept between its nets. The coupling is judged in full by the analog top's own row, which converts on the whole flat extraction of the macro with no capacitor grounded. en stays driven directly and the start-up's coupling grounded.

With every oscillator coupling grounded, the recovery bench at tt and the startup bench at tt ran through, but the sensor bench at slow_cold still stopped (at 6.6 us, and at 21.3 us with en fed through 100 Ohm again). It carried rshunt=1e12 for its operating point at -40 C, and rshunt had caused the same stops in the conversion deck before (see "Mismatch conversions stalled at node vref"). Without it the conversion ran through, and its operating point is reached by ngspice's transient fallback from the capacitor held empty by .ic, so the sensor bench now carries no rshunt and keeps its 100 Ohm en driver.

In the same CI run two planted faults were not caught because their builds failed: `make extracted` in two copies of the project ran KLayout at the same time, and the kit's PCell library, which writes fixed files under /tmp as KLayout starts, failed in one of them ("the kit has no PCell"). layout/build.sh and `make pictures` now take a lock file under /tmp around every KLayout run.

## CI time with the drawn macro

`.ci/run` of revision 28609f1 passed (SIGNOFF OPEN for hibtherm with only its pending rows, SIGNOFF PASS for the eight leaves and the analog top), but took 58 min of wall time and 251 CPU-min on 8 cores, against 27 min and 195 CPU-min before the oscillator was drawn. The analog top's conversion alone ran 22 min on one thread after the hibtherm sign-off, because the sensor deck lost its rshunt: the same deck with rshunt=1e12 on every node took 246 s on the top's flat extraction and read the same count (8064). The hibtherm sign-off itself grew from about 25 to 33 min, with trim_mc at 113 CPU-min, startup and recovery 5 CPU-min longer, and the fault builds, which now draw and extract the layout, at 271 s. Bringing CI back within 30 min needs the top's row on a deck that keeps rshunt, or the sensor bench's slow_cold run to solve without it, and fewer transients per mismatch sample in trim_mc.

On a slower 8-core host the next run, of revision ef7e4ef, failed. Each trim conversion took 48 to 102 s of transient CPU, against 30.7 s in the scratch timing under "Analog top", so the trim bench at tt and slow_cold ran past the sign-off's 30 min time-out with one conversion left (README, Run time). Not fixed: the same CPU cuts are needed, and the time-out was left as it is.
