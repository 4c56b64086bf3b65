# Design failures

Each entry is a failure met while the first transistor cut was designed, with its cause and the fix that went in. Figures are from the blocks' own benches, schematic.

## Bias

- The beta-multiplier current read 8% lower under the sign-off tool than in plain ngspice. The cause is the kit's `ngbehavior=hsa` compatibility mode, which plain runs lack. Every current is now tuned in `signoff sim`, and the K = 4 device is four unit instances instead of nf = 4.
- iref_cp stuck at 10.8 uA because the amplifier's output could not reach the gate of an nfet follower. A pfet pass device that mirrors into the output now carries VDD/3 across 30 kohm of res_high_po.
- vt_hold sagged 80 mV under the filter load from a one-stage buffer of about 5.7 kohm output resistance. The buffer is now two stages with a 1 pF Miller capacitor and a nulling resistor.
- With en low the block drew 13 uA, because the lvt pfet bodies sat on a floating tail and the power-down pull-up forward-biased them. The bodies are tied to vdd.

## Amplitude detector

- A detector DC-coupled to the common mode of s1/s2 left its replica at 0.05 to 0.2 V, with no headroom for its current sink. Each side is now coupled through 50 fF of MIM and biased at 0.78 VDD from the threshold ladder.
- A shared-tail four-input latch let the threshold fall 11% at -40 C. Two pairs with split tails and degeneration resistors now subtract the threshold exactly.
- The peak detector's gate drive carried a PTAT term. Running the replica at four times the detector's current density cancels it to 2 mV.
- Latch kickback into 60 kohm preamplifier loads reversed decisions within 20 mV of the threshold. A continuous gain stage now feeds the latch full-swing levels.
- A set-reset latch could settle metastable in the operating point with en low and draw 20 uA. It is cleared while disabled.

## Oscillator and bank

- An nfet of w=4 l=1 with nf=4 (or nf=2) stopped BSIM with "Dsub negative", and other total widths changed the current per um by 13%, which would make the bias DAC non-monotonic. The DAC is built from repeated w=2 nf=2 l=1 units.
- A start-up kick of +/-0.05 V on s1/s2 fought the coil's DC short, and band 0 had not started after 14 ns. The kick is a small imbalance on da/db near their DC level.
- The first tank covered 4.78 to 6.6 GHz. L was scaled by 1.58 and the bank by 0.39.
- A 98 fF varactor coupling capacitor let the varactor body node reach 2.6 V. 40 fF and a 10 um varactor cut it, but not below the 1.89 V rating in the first cut.
- The first cut's amplitude at one bias code varied about 24 times between ss_hot and ff_cold, so no capped top code both started ss_hot and kept ff_cold under 1.89 V.

- Without a tail, the upper pair's gate drive grew with amplitude, because the secondary-to-primary voltage gain is about 2.4. At one bias code the secondary amplitude spread more than four times between ss_hot and ff_cold, and ff_cold ran to 3.3 to 3.9 V at every code. The upper pair's drains now sit on a follower-fed node at 0.78 VDD minus an lvt threshold, with 300 fF on each primary node and four times the DAC current in the replica.
- A replica whose lower device had its gate at VB set a DC current up to ten times below the oscillating current, because the upper device's peak gate drive exceeds its DC drive by the primary's DC level. The lower replica device's gate is tied to vdd.
- A PTAT reference for the bias DAC was tried and dropped, because the res_high_po corners cancelled its slope (32.9 uA at ss_hot against 31.3 uA at ff_cold).
- A trim that read amp_ok 11 ns after start came before the detector's gate bias settled and landed 3 codes high. The trim reads the second clock edge.
- Ripple of +/-30 mV at twice the oscillation frequency on vtune corrupted the tuning points and the capacitance read from the ramp. vtune is averaged over each period, and the capacitance comes from a 50 mV step from a stiff source with the charge averaged over 3 ns.

- Bench blocks took every band's curve from 10 ns vtune ramps, up for some bands and down for others, while the varactor bodies (40 kohm, about 100 fF) lagged by up to 0.25 V. The curves showed the bank non-monotonic at vt_hold and steps of 77 to 122 MHz at codes 3 to 4, 7 to 8 and 11 to 12. Each band is now five static points, each its own 12 ns run from its own operating point, with the frequency taken as the end value of a tail fitted from 6 ns. At tt the steps at vt_hold now run +31.8 to +66.1 MHz, every one positive, and the points agree with 36 ns runs within 0.11 MHz (0.06 at ss_hot, 0.18 at ff_cold).
- A 10 ns point with its tail fitted from 4 ns missed a 30 ns run by 0.26 MHz at tt, because the frequency has a second, slower settling part after the swing has grown. Several points of one band as successive `tran` runs in one ngspice process saved nothing: without `reset` each run started from the last one's end state (4889 against 4856 MHz), and with it each run reloaded the models.
- The secondary coil was set to 7.97 ohm a half, Q 12 on its whole winding with the mutual inductance counted (it was 15.9). No bias code then gave amp_ok at ss_hot (code 31 at 0.696 V, rising 0.012 V a code at the top), and the lowest passing code at tt rose from 9 to 15. The coil keeps its earlier value until the oscillator is re-centred for the lower Q.

## Bank layout

- Magic's `load bank` found an unrelated memory cell of the same name on the kit's search path, and the first GDS held a whole memory array. The script clears the search path before it loads the cell, and never saves .mag files.
- The MIM generator widens any side under 2 um to 2 um with only a warning, so the 1.91 um LSB capacitors came out 4.7% large and failed LVS. The script passes the generator a 1.9 um minimum, which rule capm.1 allows.
- Magic counts a resistor's bend as less than one square, so snaked resistors of l/nx a segment extracted short (54 um drawn as 4 segments read 50.23 um). Each segment length is set so that the extraction matches the schematic within 0.1%.
- The first DRC run found a 0.05 um metal1 gap at a vss via stack, unused gate heads under the metal1 minimum area, and metal2 notches between via pads. The stack moved onto the vss spine, the heads were widened and the pads merged into bars.
- The extracted bank adds 13 to 21 fF of differential capacitance, mostly the switches' and capacitors' bottom-plate nodes and the varactor wells, and tuning_high fell to 5.095 GHz at tt. The coils were scaled by 0.922 and the s1/s2 wire estimates of the top cut from 15 to 5 fF, since the bank now draws its share of those lines.
- With the extracted bank and the scaled coils the top bias code at ff_cold put 1.896 V on the core devices, over the 1.89 V rating. The follower's gate divider was moved from 0.78 to 0.77 VDD.

## Crossed corners

Found by `make crossings` (doc/crossings.md) and not mended yet.

- At ff, 1.71 V and 125 C the top bias code drives the secondary to 1.946 V above ground, so the core pairs see 1.946 V gate to bulk. Low-corner resistors let even code 0 give amp_ok, but calibration starts at code 31. The fix is to cap the top code by the DAC current at the corner, or to start the trim lower.
- At ss, 1.71 V and -40 C the varactors' C-V step moves down, and every band's frequency peaks at vtune 1.0 to 1.2 V and falls 14 to 28 MHz by 1.4 V. Bands with bit 1 set keep only 17 to 60 MHz/V at 0.9 V, and above the peak the loop gain changes sign.
- At ff and 125 C the lvt up hold switch and its neighbours leak 15.3 uA into vtune with hold asserted, so hold cannot keep the frequency there. Pump code 00 mismatches by 2.46% at vtune 0.4 V at the same crossing.

## Dividers

- With 1 um fingers, 0.7 mA tails and the clock inputs biased at 1.0 V, the CML tail sat at 0.07 V and the latches ran at 0.3 mA, because the narrow nfet's threshold is near 0.75 V with body effect. The pairs now use 5 um fingers, the tail is 25 x 5 um at L 0.25, and the inputs are biased near 1.3 V.
- The CML-to-CMOS converter drew 264 uA with en low, because both halves parked at one level against a cross-coupled pair. The pair is gone and the second half is a passive matching load.
- At ss_hot, d2 stuck low above 5 GHz because a skew-correcting cross-coupled pair slowed the converter. A plain three-inverter chain with matched sizing replaced it.
- At ss, -40 C and 1.71 V, d2 stuck because the standard pfet threshold of about 1.05 V left the self-biased inverter in subthreshold, and the enable switch dropped 0.75 V. The converter and its switch now use lvt devices.

## Detector, pump and filter

- Mirrors built with nf = 10 carried about 17% more current per finger than nf = 1, which gave 15% UP/DN mismatch. Every mirror is now repeated single-finger unit instances.
- A regular pfet_01v8 at L 0.5 has about 1 V of threshold and left no headroom at vtune 1.4 V. The current sources and UP switches are lvt pfets.
- A five-transistor amplifier could not follow vtune from 0.4 to 1.4 V, and the replica node sat 0.3 V off at 0.4 V. The replica amplifier is rail to rail, with both input pairs folded onto both rails.
- Steering pairs that crossed at mid-supply turned both switches off for a moment, and the source nodes recharged from vtune (-4.6 fC a cycle). The last driver stages are skewed so each pair crosses while both switches conduct. Too much skew left UP on late at vtune 1.4 V (+5 fC), so the skew is balanced over vtune and corners.
- The self-timed reset pulse of about 0.22 ns was close to the kit flip-flop's minimum RESET_B pulse (0.18 ns). A clkdlybuf4s25_1 now sits in the reset loop.
- The in_window window was under 0.2 ns with one delay cell. Two delay cells give about 0.5 ns.
- Merging parallel kit units with `m=` alone gave the whole group one unit's mismatch, because the kit scales it by its own `mult` parameter (one `m=10` instance showed about three times the sample spread of ten separate instances). Every merged instance carries `mult=` equal to `m=`.
- The replica was sized for code 10, so at code 00 its switch ran at twice the main switch's density (-41 ps of offset at vtune 1.4 V). Its units now follow the code.
- lvt pfet mirrors and a one-fifth replica gave up to 13% up/down mismatch over ten samples and static offsets up to 124 ps. The mirrors are regular-threshold units of four times the area with a full replica.
- Five up-switch units put 19 ps of offset at vtune 1.4 V, from channel charge that grows with vtune. Three units give 1 ps.
- Two-finger pump units cut the up current by 46% at code 11, vtune 1.4 V, ss_hot, and were reverted.
- At ss, the detector's replica node near 0.56 V left the preamplifier tails in triode, and the threshold ran from 708 to 955 mV across the crossed corners (ff, 1.89 V, 125 C never flipped inside the bench ramp). W/L 8 bias mirrors and wider input pairs hold it to 715 to 881 mV.
- ngspice's notes on stderr landed inside printed figure lines (`i_up_3 = 0.0001933Note: ...`) at ss_hot and ff_cold, and the pump fit read no figure. Every bench now runs ngspice through one runner that keeps stderr in its own file.
- Hold switched the pump's source gates off. With the larger regular-threshold sources of the second cut, the gates dragged vbp on release, the dummy node collapsed to 0 V, and each switching edge then took charge from vtune: the loop bench's transistor run went from 274 to 812 ps with vtune falling 60 mV a cycle. Hold now opens series switches in the sources' drains, with always-on copies in the replica, and the source gates stay biased.
- With the pump at code 01, the hold switch in the up path cost enough headroom that the up current fell 3.6% short of the down current at vtune 1.4 V at ss_hot. The up hold switch and its replica copy are 16 units wide (1.2%).

## Output buffer

- With 2 and 3 um wide load resistors the duty sigma was 0.69%, set by the poly head mismatch. Loads of 6 and 8 um bring it to 0.47%.
- With the input bias at 0.55 VDD the first stage's tail node sat at 0.14 V at tt. The bias is now 0.62 VDD (0.22 V at tt, 0.18 V at ss_hot).

## Controller and models

- Icarus 13 returns 1 from `$isunknown` on any expression other than a plain variable or select, even when every bit is known, so the model's input assertion fired every clk_logic cycle. The check is `(^{...}) === 1'bx`, and the reset test checks each bit with `!== 0 && !== 1`.
- The first clocks-in-phase case put the counting feedback edges half a clk_logic period from the sampling edges, so every window read 192 and the race was never exercised. Shifts of 3.2 and 9.6 ns now place them on the sampling edges, and the counts alternate between 191 and 193.
- A window result from before a band-search restart could be taken as the count of the new band, and a stale zero-count flag could hold off lock (found by reading the code). The search ignores a result in the cycle after a restart, and a restart clears the flag.
- Verilator 5.046 rounds `$realtime` to whole nanoseconds inside a product, so the model's edge files held whole nanoseconds. The time is copied to a real variable first.
- Icarus reads `"\r"` in a string literal as the letter r, so the parameter reader split words wrongly. Blank characters are compared as byte codes.
- Stepping the oscillator model once a cycle took 11 s for a 40 us cold start. It reports once every 16 cycles and integrates the phase in between, and the run takes 0.7 s.
- The filter model never saw cal when it was already high at time 0, so vtune stayed at 0 V. The filter sets its mode once at time 0.
- With the plan's lock qualification of 128 reference cycles in_window, the model's lock flag rose at ss_hot at 13.89 us with 51.4 ps of phase error, which counts as no lock, because the in_window window there is 0.69 ns wide. LOCKCFG now defaults to 96 clk_logic cycles (192 reference cycles): 14.66, 14.30 and 14.52 us at tt, ss_hot and ff_cold, with at most 9.9 ps at the flag.

- The controller missed setup at the flow's slow corner. With the stock adder map, the kit's full-adder cells made ripple chains from the Gray decoder through the window count, which missed 12.8 ns by 0.18 ns after clock tree synthesis and by 0.75 ns after global routing, and repair could not close it. The flow's adder map is turned off, so ABC maps the adders, and the slow corner's setup slack is now +1.03 ns.

## Noise budget

- Kicks spaced 20 nominal periods apart turned an 18 MHz frequency offset into 0.07 cycle of phase drift a kick, and bunched the kicks into a quarter cycle. The kicks are timed from an unkicked start run, and the bench fails on a gap over 72 degrees.
- The first kicks gave outliers of the wrong sign, because the tailless core still settles over about 3 ns after 5.5 ns. The ISF runs settle for 10 ns.
- Each kick leaves a slow frequency ramp through the bias and varactor nodes, so the phase steps were noisy. The crossings after each kick get their own slope, and the frequency step is reported.
- Scaling the pump's flicker noise by the overlap share put the pump at 1.86 ps. Slow noise is gated coherently, so it scales with the share squared, and the white part with the share.

## Loop bench

- The whole transistor loop took 39 minutes of one core at tt, over the 30-minute bound for a corner, because the deck holds about 850 devices (3,700 equations) at a 4 ps step. CI runs the two-run path, and the whole loop is `make loop-full`.
- With ngspice's KLU solver some runs stopped with "time step too small" at a reference edge, in a different node each time. The bench uses the default solver.
- Even so, a probe at ss_hot stalled at 5e-24 s on a reference edge at 12.8 ns. A tera-ohm shunt on every node (`rshunt`) cured that case but made an ff_cold probe crawl (14 ns unfinished after 400 s). A tighter truncation bound (`trtol=1`) cures both at about the same speed.
- The settling run's fitted oscillator comes from 25 ns probes, so it misses a drift of about 1 MHz that the transistor tank shows over the first half microsecond in closed loop. The fitted and transistor runs agree within 11 ps over the first ten cycles, and the whole transistor run settles to 42.7 ps against the fitted run's 31.7 ps at tt.
- The settling run of 0.8 us ended while the error still drifted by 12 ps over the last 32 cycles, because the filter zero leaves a 240 ns tail. The run lasts 1.2 us and the bench fails where the drift passes 5 ps.
- The check that amp_ok stays high during the transistor run read the detector's start-up state at ss_hot, where the first reference edge came before its first clocked decision, and refused a run with 0.93 V of amplitude. The bench now requires amp_ok to rise and never fall again.
- Probes at ss_hot and ff_cold stalled in the operating point for over ten minutes after every stepping method failed. The same decks converged at once in a plain shell, and stalled again with the sign-off tool's `.spiceinit` (ngbehavior=hsa). A 1 Gohm shunt on every node (`rshunt=1e9`) lets the operating point converge without stepping, and gives the same frequency to 0.2 MHz at ff_cold. A run that still stalls is started once more after six minutes.
- With the tank re-centred for the drawn bank, ff_cold locked in band 10, and the real-number loop corrected the 300 ps step 1.6 times faster than the transistors (model_agreement 20.05%). The model's tuning curve was a cubic through three probes 0.25 V apart. Two more probes, 50 mV either side of the lock point, now pin the curve there (16.6% at ff_cold, 7.4% at tt and 6.3% at ss_hot in one `signoff sim` of bench loop).

- The settling run settled at +24.0 ps at tt while the whole loop on transistors (bench loop_full, 1.2 us) settled within 5.4 ps on the same tree. The settling run's behavioural feedback is a tanh through 300 ohm that rises in 114 ps, where the top's divider output rises in 208 ps and falls in 139 ps. The detector's feedback input buffer passes the faster edge 18 ps sooner, so the loop settles about 19 ps later at the pins. With the tanh source in bench pump's lock deck the zero-charge offset read +24.3 ps, and +5.4 ps with the divider cell. Bench pump already drives the pin with the divider cell, so its figures stand. The settling run is to take its edge from the same cell.

## Benches

- Under the kit's `ngbehavior=hsa` mode a second `tran` in one ngspice session ran about ten times slower, and vectors made while a transient's results were current vanished at `reset`. Benches that loop call `reset` before every `tran` and declare their vectors first.
- A 20 to 80% rise measure that started at a rising zero crossing found the 80% point first and gave a negative rise time. It starts at the falling crossing before the edge.
- Plain ngspice at ff_cold stops on the serializer-load latch nfet (w=3, l=0.15), whose u0 goes negative at -40 C in its model bin. The sign-off tool sets `ng_nomodcheck`, so run benches through `signoff sim`.

- `>` in a `.control` expression is read as an output redirection, which stopped runs and left stray files. Benches use `gt` and `lt`.
- A 30 ps clock edge during the bias start-up stopped ngspice with "time step too small". The amplitude detector bench holds en high from the start, and start-up is tested in the bias bench.

## Tank measurement

- The bank-only load deck read each band's capacitance on vtune from the mean current of a 0.1 V ramp over 10 ns. The vtune source carries about 134 uA rms at 5 and 10 GHz against a ramp current near 1.9 uA, and the read window held no whole number of cycles, so the ripple aliased into the mean: the ff_cold loads of bands 0 to 15 scattered from 96 to 216 fF. Read again over whole periods, the same runs gave 163 to 170 fF, smooth but still 13 to 16% low. The varactor bodies settle behind 40 kohm with time constants near 3 and 8 ns, so a 10 ns ramp never reached its settled current (about 20 fF low), and the bodies' own settling after the swing started added another 4 to 12 fF. An exponential fitted to the per-period current left the reading 9% low, a raw charge difference 4% low, and a two-exponential fit moved with its start time and the time step. The deck now holds two copies of the bank on the same swung tank nodes, steps their vtune 50 mV apart in 0.2 ns from one operating point, averages the difference of their charges over whole periods and fits its settling tail. At ff_cold the sixteen loads read 191.8 to 193.0 fF, 1.0 to 1.4% under 44 ns settled runs at two DC values of vtune, for no more CPU than before.
- Tuning points of 10 ns, read from 4 ns with the settling tail fitted, agree with 30 ns runs at the two smallest swings within 0.25 MHz at tt, 0.06 MHz at ss_hot and 0.19 MHz at ff_cold (one `signoff sim` of bench blocks a corner). The points of 12 ns had agreed within 0.18 MHz.
- The peak points of bands 0 and 15 stop 10 mV short of the 1.4 V point, because the secant across a 5 mV gap would carry about 80 MHz/V of gain error from 0.2 MHz of point noise into the loop model.
- With the plan's nominal filter (16 kohm, 15 pF, 0.25 pF) at every corner, no single pump code kept the bandwidth inside 2 to 5 MHz over 174 to 264 MHz/V: code 1 reached 5.91 MHz at ff_cold and code 0 fell to 1.75 MHz at ss_hot. With each corner's measured filter (ff_cold's is 13.35 kohm and 13.3 pF) code 1 gives 2.72 to 4.91 MHz, and the controller sets it in every band.

## Bank redraw

The bank is being drawn again with the tracking varactor (design review, The bank drawn again). These failures were met on the way, all on the schematic with static points of 10 ns at the kit's ngspice settings unless named otherwise.

- A tracking pair of 12 um square coupling and a pfet of w=24 l=0.5 gave only -92 and +172 MHz over vt_hold +- 0.4 V at tt band 8. The pfet_01v8 C-V step sat 0.05 to 0.10 V above vt_hold for every geometry tried (l from 0.15 to 4 um, fingers from 0.42 to 7 um), so the span below vt_hold saturated near -100 MHz.
- The largest tracking pair tried (20 um square coupling, w=56 l=1 nf=8) gave -216 and +439 MHz at 3.97 GHz and grew the tank 1.70 times. Its largest slope, about 1,700 MHz/V at 5.0 GHz, was over the 1,120 MHz/V that a 3.5 MHz step of an 8-bit DAC allows over +-0.4 V.
- With every varactor body at VDD the frequency peak moved from 1.21 to between 1.27 and 1.37 V at tt, still not 0.1 V above vt_high (1.367 V). The capacitance minimum sits about 0.55 V above vt_hold whatever the size, so the window was made vt_hold +- VDD/6, with both comparator references a resistor ratio of VDD from vt_hold.
- Feed resistors of 4 and 10 kohm settled the varactor nodes in about 4 ns but shunted the tank through the large coupling capacitors, and the amplitude at tt's trimmed code fell from 0.69 to about 0.2 V differential. 40 kohm feeds on 800 fF of coupling took about 36 ns to settle, and the settling-tail fit of a 10 ns point refused several points.
- Raising the replica's W/L from 10 to 40 lifted vt_hold by 0.04 to 0.05 V onto the varactors' C-V midpoint at tt. No replica density tracks the midpoint at every corner: the residual is about +0.03 V at ss_hot and -0.03 V at ff_cold.
- One tracking pair centred on vt_hold gave -300 and +235 MHz at ss_hot, and a largest step of 4.71 MHz a code at ff_cold, where its C-V step is sharper. A single pair cannot meet both.
- Doubling only the core's mirror, or the mirror and the follower, left ss_hot without oscillation at the top code on the grown tank, because VB rose to 1.42 V and both pairs sat in triode. The whole core 1.5 times wider with the DAC unchanged trims at codes 11, 19 and 3.
- With the coupling at about three times the varactor's own capacitance, the fine varactor's gate sees 2.12 V at the top bias code at ff_cold with vtune at 0.4 V (bench osc), against 1.89 V.
- Turning both pairs round (well, source and drain on the control node, the gate fed from vt_hold) kept the gate under 1.35 V, but the capacitance step then sits 0.08 to 0.33 V below vt_hold depending on the corner, because its position is referred to VDD as the replica is, and at ss_hot the peak fell onto vt_high with 17.7 MHz of fine range left above vt_hold. Its loss was two to three and a half times that of the inversion pairs.
- Cutting only the bias DAC's top current could not clear the gate stress, because at equal current ff_cold swings about 2.4 times wider than ss_hot. Coupling of 0.55 and 0.48 of the swing left 1.91 and 1.87 V with ss_hot short of amp_ok at codes 26 and 29; 0.43 with grown varactors gave 1.845 V with the DAC unchanged. Staggering the tracking pair into l=2 and l=0.5 or l=8 segments moved its step the wrong way or made it steeper.
- Feeds of 2 and 1 kohm settled the varactor nodes fast but cut tt's amplitude at code 14 from 0.79 to 0.51 V, because a feed loads the tank through its coupling capacitor where the varactor's capacitance is low. 5 kohm costs about 9%, and the tracking node then settles to 10% in about 8 ns, so its points lean on the settling-tail fit.
- Coils at 0.817 of the landed values put band 8 at 5.26 GHz at tt, but then band 15 at ff_cold read 5.09 GHz at vtune 0.48 V and tuning_low would miss. At 0.921 band 8 sits at 5.01 GHz at tt on the schematic, with tuning_low 4.64, 4.45 and 4.83 GHz and tuning_high 5.53, 5.37 and 5.66 GHz at tt, ss_hot and ff_cold.
- A replica of W/L 30 moved vt_hold the wrong way once the coupling fell to 0.43 (0.02 to 0.07 V under the C-V midpoint). No single density fits every corner; W/L 60 leaves +0.011, -0.011 and +0.041 V at tt, ss_hot and ff_cold, and the tracking pair then gives -268/+232 MHz at ss_hot and -225/+272 MHz at ff_cold at 5.0 GHz (estimates scaled from band 8).
- With the window and the 0.43 coupling in place, the tracking pair reads -249 and +271 MHz at tt, -261 and +241 MHz at ss_hot and -210 and +292 MHz at ff_cold at 5.0 GHz, read on the measured vtrack. Growing the pair 1.12 times, a wider span of 0.45 V, and gates of l=1 and l=4 all left ff_cold short below or its largest step over 3.5 MHz, because reach and slope grow together and vt_hold sits 0.04 to 0.06 V under the pair's C-V midpoint there. vt_hold has to follow that midpoint over the corners.
- The first bench blocks run on the redrawn bank (one `signoff sim` at tt) refused band 0's points, because the tracking node behind 5 kohm and vtrack behind 10 kohm creep for longer than a 10 ns point's settling-tail fit allows (the tail ended 18 MHz from the mean).
- Re-weighting square MIM plates by area evened the extracted steps at tt (spread 0.006) but left 0.23 at ss_hot and 0.33 at ff_cold. The capacitor's edge term swings far more over the corners than its area term, and 3 to 4 fF of drawn wiring sits on every bottom-plate node. Narrow, tall plates for the larger bits give 3 to 7% at every corner (bench bank, extracted).
- The pump's first step unit for vt_low ran 2.6% short at tt and 5.7% at the slow, cold crossing, because its drain sits at vt_low while its reference diode sits near 0.75 V. The vt_high comparator's first inverter tripped 21 mV under its reference, because its input pair's drains were unbalanced; a second stage with a copy of the load removed the offset. With en low vhi floated with vt_hold and the comparator drew 16.8 uA, so vhi is clamped in power-down.
- With vtrack behind 10 kohm alone, the tracking gates floated: the swing's onset kicked vtrack up by 22 mV at tt band 0, and the frequency was still falling 1.8 MHz every 5 ns at 30 ns. Closing a switch across the 10 kohm until 4 ns did not help, because vtrack jumped by the same 22 mV when it opened. The DAC's output capacitor, 100 pF behind the 10 kohm, holds vtrack at its DC value in every bench.
- With vtrack held, the varactor nodes behind 5 kohm settle with about 7 ns, and 10 ns points still ended 6 to 8 MHz from their mean, over the 5 MHz that the tail fit accepts (the fit itself read 5015.7 MHz against 5018.0 MHz after 30 ns). Points now run 12 ns read from 5 ns, and a refused point runs once more for 24 ns.
- Bench blocks' noise inputs refused the kicks at tt ("106 degrees of the cycle unsampled"), because the kick spacing came from the period at 7 to 10 ns, about 4 MHz off the mean over the 40 ns of kicks. The unkicked start now runs over the whole kick span and gives its mean period.
- The extracted bank read 4.733 GHz at tt band 8 and vt_hold against 4.986 GHz for its schematic (the same deck), so the tank stood about 5% low: tuning_high would have read about 4.95 GHz at ss_hot, and the fine range fell to 53.6 MHz in band 15 at tt. Coils at 0.88 with the fine pair 1.12 and the tracking pair 1.10 times larger centred the bands but cut ss_hot's amplitude at band 8 from 0.713 to 0.678 V at code 28, under the detector's 0.72 V. A 7% and then a 12% larger DAC mirror did not recover it with the tracking pair grown, because the core follower leaves only 0.52 V at ss_hot and the amplitude stops rising above code 28. Coils at 0.915, the fine pair 1.18 times larger, the tracking pair as drawn and the 12% mirror give 4.757 GHz at ff_cold for tuning_low, 5.163 GHz at ss_hot for tuning_high and at least 70 MHz of fine range in band 15 (trial static points on the extracted bank), but bench osc at ss_hot then found no passing code: the amplitude peaked at 0.717 V at codes 27 to 29 and fell above them. A follower 1.5 times wider with the DAC mirror back at 4 gives 0.727, 0.753 and 0.768 V at codes 23, 27 and 31 at ss_hot, and at ff_cold's top code an s1 peak about 15 mV under that of the 12% mirror (trial static points).
- With the tracking pair as drawn, the re-centred tank gives -209 and +243 MHz at tt band 5, -221 and +211 MHz at ss_hot band 1 and -177 and +267 MHz at ff_cold band 9 at about 5.0 GHz (trial static points, extracted bank). Growing the pair 1.15 times gave -226/+267 at tt but cost the amplitude above, so track_range_mhz stays listed.
- Bench loop at ss_hot refused its transistor run ("did not correct the step", vtune -3.0 mV), because the top's vtrack floated on its 10 kohm and the whole top ran 11 MHz above its static lock point. With the DAC's 100 pF on vtrack in the top as in the benches, the top and the static point agree within 0.3 MHz at ss_hot and ff_cold, but tt then read vtune -12.4 mV over the ten cycles. The pump's pulses and the fine pair's gate charge swing vtune by about 30 mV within a cycle now that C2 is 85 fF, so vtune sampled at two reference edges gave either sign. The check now compares vtune's mean over the cycle before the first and before the tenth edge, which rose by 9 to 39 mV in all four runs.

## CI time and landings

- Three submissions in a row were refused by CI and did not land. The log of the last refusal keeps only its end: it ran 109 minutes (6,528 s) of the landing's 120 and stopped with exit 2, because the spec check failed and so did the fault check. The fault filter_resistor_half was aimed at an own row, the phase margin at the lock point of the band in use, which failed without the fault at a corner whose lock point sat on a fold of the tuning curve, so the fault could catch nothing. The end of that log does not name the failed spec rows. The two refusals before it left no log in this checkout. Their work is kept apart, unlanded, and lands later in steps.
- The refused work was timed with a faster ngspice build than the stock one that CI runs, which took about 2.2 times as long for the same tuning deck, so its fresh-clone runs hid that CI needed about 100 to 115 minutes.
- A quiet fresh-clone CI of the landed design took 48 minutes and 251 CPU-minutes on 8 cores, which is past the landing's 120 minutes on 2 cores. The largest parts were the filter fault, which reran bench blocks at every corner (about 54 CPU-minutes), whole-top probes of 25 to 40 ns (about 3 s of CPU a simulated nanosecond) for the loop's band, vtune and drift, and trims of six or seven runs in every bench. Every oscillator point is now a static point of the loaded tank (16 ns, about 12 s of CPU), every trim a two-run bracket, and the filter fault is caught by bench filter (about 1 CPU-minute a corner). At tt bench loop fell from 27.0 to 13.1 CPU-minutes and bench blocks from 17.8 to 8.3 (one `signoff sim` each).
- With its peak points and ten-nanosecond points, bench blocks took 18.8 and 23.0 CPU-minutes at tt and ff_cold (one `signoff sim` each) against its line of 17. At ff_cold the kit's operating point of the loaded tank fails plain Newton and dynamic gmin stepping, and true gmin stepping then takes about 4,100 iterations, some 2 s, in every deck. A point placed from vt_hold paid it twice, once to read vt_hold and once for its transient, so tuning took 17.2 of the 23.0 CPU-minutes. The pump deck spent 72 of its 79 s at tt on a 301-point DC sweep for the two limit thresholds. One operating point a corner now gives vt_hold and a nodeset for every static point at that supply, temperature and code, which then converges in about ten iterations, and the drift probes reuse band 8's tuning point and run as ten-nanosecond points. The thresholds come from a 50 mV sweep and two 5 mV brackets on the same grid, which read the same two figures to seven digits in 20 s. At ff_cold bench blocks fell to 14.2 CPU-minutes (tuning 9.9) and gave every figure of the run before within 0.001 MHz, 0.5 kHz/C and 0.2 MHz/V (one `signoff sim`, alone).
- The first bracketed threshold sweep started at 0.2 V. A crossing at 0.2031 V failed with "measure out of interval", because ngspice 45's meas misreads a crossing between the first two points of a DC sweep. Each sweep now starts one step below its bracket.
- The static points read the loaded tank about 1.2 MHz below the whole top at the same vtune at tt (5.0024 against 5.0036 GHz at 0.893 V, the top's figure from its own edges run). The loop's preset vtune at tt therefore moved from 0.886 to 0.893 V, the transistor run's tenth error from 102 to 90 ps and model_agreement from 7.4 to 4.2%. lock_typical stayed at 25.8 ps, and bench blocks gave every tt figure of the last CI run again to the printed digits.
- Bench osc's `reset` undid its earlier `alter` of the vtune sources, so its stress runs ran with vtune at vt_hold, not at 0.4 and 1.4 V, and its supply runs let vtune follow vt_hold with the supply. The bench now sets every altered source again after each reset. stress_bank_v at tt rose from 1.467 to 1.671 V while stress_max_v stayed at the supply, and the supply drift with vtune frozen reads -31 MHz over 1.71 to 1.89 V at tt, not +12.7 MHz.
- Bench pump read Kvco 2 to 5 ns after a 0.1 V vtune step, while the frequency still rose 0.6 MHz a ns, and took the vtune load from the step's charge over 2 ns, so both read 23% low at tt (199 against 245 MHz/V, 157 against 193 fF). Two static points and the bank-only load deck give the settled figures, and a settled 20 ns step of the loaded tank gives 186 fF. Its zero-charge offsets were extrapolated from runs up to 73 ps out that had not settled, across the point where the up and down currents swap. Every lock run is now placed near zero charge and the offset interpolated between two runs either side of it: at tt the offsets read 1.4, 6.4 and -5.9 ps at vtune 0.4, 0.9 and 1.4 V (0.5, 5.7 and -8.6 before), and the worst of the ten samples 51.6 ps (60.1 before). The spur at tt moved from -70.9 to -70.1 dBc.

## User documents

- The integration notes' transformer table gave a 1.525 nH primary and a 6.09 nH secondary at Q 12, values from before the coils were scaled to 0.915 and the tank re-centred. A coil built to it has about 1.84 times the model's inductance and puts the oscillator near 3.7 GHz. Every bench simulates `spice/xfmr.sp` and none reads the table, so nothing caught it. The table now gives the model's values, with the secondary's true Q of 15.9, and says that the specified Q fails at ss_hot (coil_q).
- The datasheet still came from the sign-off run of an earlier tank (cdc9efd) and gave bandwidth_high as met, and its line "Each row holds at every corner" was contradicted by its own table. It is generated again from a sign-off run of the shipped tank, and the line now says each row is judged at every corner.
- The integration notes gave 11.5 mW in lock as including the controller's estimate; that is the analog part alone. They now give the total of 12.8 mW with its parts.

## Attempts on rows not met

Each attempt below names its change, its run and its figure. Figures are from the schematic unless an attempt names the extracted bank.

Static phase error, worst of 10 fixed-seed samples at tt against 50 ps (bench pump):

1. lvt pfet mirrors and a one-fifth replica, code 00: up to 124 ps, with up to 13% up/down mismatch.
2. Regular-threshold mirrors of four times the area, a full replica that follows the code, a larger dummy-node buffer, three up-switch units and inv_2/inv_4 input buffers, code 00: 10.3 to 58.0 ps, two samples over 50 ps. A draw of the same pump before a cell netlist changed gave 9.5 to 39.4 ps.
3. Hold moved to the source drains and the pump at code 01, the code of band 8: 2.9 to 55.2 ps, one sample over 50 ps. Removing the mismatch of one group at a time (sample 8 of attempt 2) showed the pump mirrors at 21 ps, the switch pairs at 15 ps and the PFD cells at 13 ps.

Closed-loop bandwidth and phase margin over every band (bench blocks, model), against 2 to 5 MHz and 55 degrees:

1. Pump fixed at code 00 on the second oscillator cut with its tank re-centred: 1.54 to 3.69 MHz and 53.3 degrees at tt.
2. The varactor C-V spread, so that Kvco in the band the search keeps stays within 140 to 279 MHz/V, with the pump fixed at code 01: 2.10 to 5.65 MHz and 59.5 degrees at tt. Bands 0 and 1 at mid-range vtune run at 313 to 321 MHz/V.
3. The pump code follows the band (code 0 for bands 0 to 2, 1 for 3 to 10, 2 for 11 to 15): 2.50 to 4.93 MHz and 63.0 degrees at tt; at ss_hot band 1 reaches 5.0 GHz at vtune 0.485 V, where Kvco is 98 MHz/V at 79 uA, and gives 1.20 MHz; at ff_cold bands 11 and 12 give up to 6.21 MHz and 54.6 degrees. No band-to-code table meets all three corners, because Kvco spans about 3:1 inside one band.
4. The drawn bank extracted, with the coils scaled by 0.922 to re-centre the tank: bandwidth_high is met (at most 4.84 MHz, ff_cold). Every band at mid-range vtune gives 2.04 to 4.37 MHz and at least 56.0 degrees, but the varactors' swing fell by a fifth, and the search's +52 MHz residual reaches the flat top of the C-V curve: 0.53 MHz and 26.3 degrees at tt.
5. Settled tuning curves (five static points a band), the search residual from the measured steps and one count (+-59 MHz at tt), each band's own varactor load and the comparators' window, with the model failing a point of negative gain: 0.44 MHz and 22.5 degrees at tt, 1.26 MHz and 56.6 degrees at ss_hot, and 0 at ff_cold, where the residual's top end reaches a fold. The same runs give 6.46 MHz at ff_cold (bandwidth_high) and 1.69 MHz and 48.4 degrees at mid-range vtune there, where the mid-range point at 0.922 V lies between the static points at 0.89 and 1.4 V.
6. The loop model judged only on measured secants, with mid-range at vt_hold, the points every 0.1 V above vt_hold + 0.12 V in bands 0 and 15, the mended varactor loads (185 to 193 fF) and one pump code, 01, in every band: bandwidth_low 1.32 MHz and phase_margin 49.96 degrees at tt, both at band 7's residual top end railed at vt_high (1.367 V) on the secant from 0.913 to 1.4 V (62.6 MHz/V); 1.57 MHz and 60.8 degrees at ss_hot, band 3's residual top end on the secant from 0.985 to 1.4 V (92.3 MHz/V); 0 at ff_cold, where vt_high (1.432 V) lies beyond the measured 1.4 V and the residual's top end of bands 9 to 11 is railed there. bandwidth_high reads 5.34 MHz at ff_cold, band 0 at vt_hold (288 MHz/V), a band that does not reach 5.0 GHz at that corner; 4.85 at tt and 4.16 at ss_hot. Code 0 would bring ff_cold's band 0 under 5 MHz but gives about 1.9 MHz in band 15 at vt_hold at ss_hot. Every band at vt_hold now meets both mid-range rows at every corner (3.49, 2.80 and 4.07 MHz; 65.4, 67.0 and 63.1 degrees at tt, ss_hot and ff_cold). One `signoff sim` of bench blocks a corner, extracted bank.
7. The bank redrawn with the tracking pair, the coils at 0.915, the fine pair 1.18 times larger and C2 at 85 fF, one pump code 01: bandwidth_low and phase_margin are met at every corner (2.91, 2.81 and 2.43 MHz; 64.3, 66.4 and 55.9 degrees at tt, ss_hot and ff_cold), because the residual's ends now lie inside the fine range. bandwidth_high misses at every corner, at vt_hold: 7.43 MHz at tt (band 1), 5.96 at ss_hot and 8.99 at ff_cold (band 0), because the larger fine pair gives 270 to 460 MHz/V there. Code 00 would bring tt's lock points to about 1.8 to 3.9 MHz and miss bandwidth_low. One `signoff sim` of bench blocks a corner, extracted bank.

Fine range on each side of vt_hold over every band, against 65 MHz (bench blocks, extracted bank):

1. The fine pair as first redrawn (w=30 l=1, 9.5 um coupling) on the tank as drawn: 53.6 MHz at tt in band 15 below vt_hold, with the tank about 5% low.
2. Coils at 0.88 and the fine pair 1.12 times larger: 65.7 MHz at ff_cold and 67.0 at ss_hot in band 15 from trial static points at the window ends, cutting the margin to under 2 MHz.
3. Coils at 0.915 and the fine pair 1.18 times larger: trial static points at the window ends read 75 and 89 MHz at tt, 71 and 70 at ss_hot, 70 and 104 at ff_cold in band 15, but bench blocks, which reads the window ends on secants between its measured points, gives 64.3, 56.5 and 62.9 MHz. A larger pair would take vtune's load over 0.5 pF at ss_hot with C2 at 85 fF.

Settled tuning points, 12 ns against 36 ns at the two smallest swings, against 0.5 MHz (bench blocks' confirmation, extracted bank):

1. 10 ns points read from 4 ns, with vtrack behind 10 kohm alone: bench blocks refused band 0's points at tt as unsettled.
2. 12 ns points read from 5 ns with the DAC's capacitor on vtrack and one 24 ns retry: 0.44 MHz at tt, 1.13 at ss_hot and 1.18 at ff_cold, all in band 15, whose frequency rises until about 10 ns and then falls about 1 MHz by 24 ns.
3. Tail fits of the ss_hot points over 3, 4 and 5 ns to 12 ns with time constants up to 8, 16 and 30 ns: all end 0.8 to 1.2 MHz above the 36 ns runs, because a fit of one exponential sees only the rise (offline, on the waveforms of attempt 2).

Tracking range over vt_hold_ref +- 0.40 V, against 250 MHz each side (bench blocks, extracted bank): the attempts are listed under Bank redraw above; the last, on the re-centred tank, reads -207.7/+239.5 MHz at tt, -218.8/+207.7 at ss_hot and -176.8/+265.5 at ff_cold.
