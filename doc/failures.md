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

## Output buffer

- With 2 and 3 um wide load resistors the duty sigma was 0.69%, set by the poly head mismatch. Loads of 6 and 8 um bring it to 0.47%.
- With the input bias at 0.55 VDD the first stage's tail node sat at 0.14 V at tt. The bias is now 0.62 VDD (0.22 V at tt, 0.18 V at ss_hot).

## Loop bench

- The whole transistor loop took 39 minutes of one core at tt, over the 30-minute bound for a corner, because the deck holds about 850 devices (3,700 equations) at a 4 ps step. CI runs the two-run path, and the whole loop is `make loop-full`.
- With ngspice's KLU solver some runs stopped with "time step too small" at a reference edge, in a different node each time. The bench uses the default solver.
- Even so, a probe at ss_hot stalled at 5e-24 s on a reference edge at 12.8 ns. A tera-ohm shunt on every node (`rshunt`) cured that case but made an ff_cold probe crawl (14 ns unfinished after 400 s). A tighter truncation bound (`trtol=1`) cures both at about the same speed.
- The settling run's fitted oscillator comes from 25 ns probes, so it misses a drift of about 1 MHz that the transistor tank shows over the first half microsecond in closed loop. The fitted and transistor runs agree within 11 ps over the first ten cycles, and the whole transistor run settles to 42.7 ps against the fitted run's 31.7 ps at tt.

## Benches

- Under the kit's `ngbehavior=hsa` mode a second `tran` in one ngspice session ran about ten times slower, and vectors made while a transient's results were current vanished at `reset`. Benches that loop call `reset` before every `tran` and declare their vectors first.
- A 20 to 80% rise measure that started at a rising zero crossing found the 80% point first and gave a negative rise time. It starts at the falling crossing before the edge.
- Plain ngspice at ff_cold stops on the serializer-load latch nfet (w=3, l=0.15), whose u0 goes negative at -40 C in its model bin. The sign-off tool sets `ng_nomodcheck`, so run benches through `signoff sim`.

- `>` in a `.control` expression is read as an output redirection, which stopped runs and left stray files. Benches use `gt` and `lt`.
- A 30 ps clock edge during the bias start-up stopped ngspice with "time step too small". The amplitude detector bench holds en high from the start, and start-up is tested in the bias bench.
