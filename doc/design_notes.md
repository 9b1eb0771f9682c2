# Design notes

Each entry is a failure met while building the first circuit, with its cause and the fix that the design or its benches now carry. Every figure here comes from the schematic. Runs named here are `signoff sim signoff/hibtherm.toml BENCH --corner CORNER` unless the entry says otherwise.

## Trim bench stopped at an unknown subcircuit

The trim and trim_mc benches named only trim_ladder in `cell`, so $SIGNOFF_NETLIST held that cell alone and every conversion stopped at "unknown subckt ptat_element". Both benches now list the eight leaf cells.

## Conversions stopped with "timestep too small"

With en driven from its source through 1 kOhm and 20 fF, the trim bench's conversion at 90 C, code 8, 1.2 V stopped at 4.3 us, and the one at 90 C, code 3, 1.08 V at 7.8 us, each with "timestep too small ... trouble with node en". Both stops fell on a comparator trip. The named node is only the first that failed Newton's test, so a pin capacitance of 1 pF, rshunt or maxord=2 did not help, and a 100 ohm driver moved the stops to other points. The same point also ran through in a fresh ngspice session, so the stop depended on the run's history. A rerun at a 7 ns step was tried and dropped, because the sign-off voids every run that prints a stalled transient. The fix is trtol=1 in the conversion deck, which keeps the local truncation error at its plain estimate instead of seven times it. After it the trim bench ran its 26 conversions at tt and at fast_hot with no stop, at the same CPU time. The startup bench had found the same cure for its own stops.

## Conversion transients too slow for CI

A conversion from power-up took 133 s of CPU for 27 us at tt. Each conversion now starts from the operating point with en high and the timing capacitor held at 0 V by .ic, so the reset is released and the first period starts at once. The transient uses a 10 ns maximum step, skips one period and counts 20. It is stopped at 23 periods of a period predicted from the last conversion, scaled by R_tap(code)/T. A scratch run at 90 C, code 8 showed that the 126 switches of the ladder's tap tree take about two thirds of the CPU time (26.4 s against 9.6 s with only the six switches on the selected path), although they carry no current.

## Failed measurements aborted the trim session

ngspice prints a failed meas as a line that begins with "Error", which the pipe session treats as a failed simulation. The trim bench now writes osc_out with wrdata and finds the rising edges in Python (`hibtherm.measure`), so a short run reads as too few edges and is run once more with twice the stop time.

## The tt trim picks code 3

The first-cut element runs in moderate inversion at L = 0.3 um, so vsense is about 125 mV at 90 C, code 3, instead of the 68 mV of the plan, and the count rises far less than in proportion to T. At tt the slope is 23.2 counts/K at code 8 and 14.1 counts/K at code 56, so the trim chooses code 3 (trim bench at tt). A ladder re-centred for code 32 would raise the 27 C count at mid codes above the 9830 limit of conversion_typical, so the ladder is left as it is until the element is redesigned in weak inversion. The rows that depend on the trim stay in signoff/pending with their figures.

## Re-centring the ladder on the first-cut element

At slow_cold the trim refuses code 0, whose predicted slope is 22.3 counts/K against the 25 counts/K target, and fast_hot chooses code 17 (trim bench at each corner, R_tt of 97 kOhm). The tt insertions give N proportional to R_tap^-1.2. A ladder scaled by 0.87 (R_tt of 84.4 kOhm) would move the codes to about 4 at slow_cold, 17 at tt and 33 at fast_hot, but the sensor bench at tt then read 9856 counts at mid codes (limit 9830) and drew 15.8 uA (limit 15), because every mirror leg follows the loop current. Both rows were met before, so the ladder was restored to 97 kOhm. The trim at slow_cold stays refused until the element is redesigned.

## Start-up oscillates when en rises late at -40 C

With every node at 0 V, VDDA ramped and en raised 10 us later, the converter at tt and fast_hot, -40 C never settles: vi_startup and the OTA lock into an oscillation near 29 MHz, and the ladder current swings from about 50 nA to 3 uA until the end of the 24 us run (startup bench). At slow_cold, -40 C the same oscillation lasts about 10 us before the OTA takes over, and the element current dips to 11 nA during it. When en rises, pg falls and the Miller capacitor kicks the OTA's first-stage output below VSSA, after which the start-up pull-down and the OTA fight. With en rising together with VDDA every corner starts within 0.5 us. Not fixed yet, so the startup row is pending.

## vi_startup releases pg too late

The start-up sink (XMREF1 and XMREF2) was meant to carry about 0.1 uA, but measured alone with its drain at 0.6 V it carries 0.72 uA at tt, 0.51 uA at ss and 0.90 uA at ff, all at -40 C. That is above the code-63 loop current at -40 C, so the detector keeps pulling pg down: the OTA output sinks 1.42 uA at tt and 2.58 uA at fast_hot, the tap sits 3.4 mV and 19.8 mV from vsense, and the loop gain at code 63 falls to -36 dB and -42 dB (loop bench). Not fixed yet, and it is the reason the loop bench prints no phase margin at tt and fast_hot, -40 C.

## A second state at slow_cold, -40 C, code 0

At slow_cold and -40 C the operating point at code 0 has pg at 0.06 V and 2.8 mV across the ladder leg's mirror device. An open-loop sweep of pg shows v(tap) - v(vsense) negative at every current, so no regulated state exists at this code. The cascode bias pc is taken from the element's node, which leaves the mirror devices in triode at low supply and cold. At the same corner the operating points at code 63 converge only through ngspice's transient fallback, which the sign-off notes for the loop bench. Not fixed yet.

## OTA offset at fast_hot

At fast_hot, code 32, the tap sits 1.5 mV above vsense and the ladder current is 1.26 % above vsense/R_tap (converter_op bench), against 1 mV and 1 % in the DR-1 check. The OTA's first-stage nodes x and m differ by 25.5 mV at 110 C (15 mV at tt), a systematic offset of the first stage. Not fixed yet.

## Convergence check missed by a quarter count

At tt, 27 C and code 32 the count was 8296.3 at reltol 1e-4 and 8295.1 at 1e-5 (convergence bench), a shift of 1.23 counts against the one count that DR-8 allows. The error came from the step control. With trtol=1 in the conversion deck the counts are 8295.1 and 8295.0, a shift of 0.074 count.

## The counter test failed in a clone whose path has capitals

In a clone under /tmp/ci.d8JD the counter's d_cosim test read done_level 0 and the second case hung, because ngspice lowercases the .model line, so the sim_args path to the vvp file named a folder that does not exist. The test now copies the vvp file beside its deck and names it by a relative path, and its ngspice run has a time-out. The sign-off's own runs were not affected, because signoff copies the vvp file into each run folder.
