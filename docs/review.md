# Abbisa — design-review findings and where each is shown

One row per finding of the design review of the plan (F1-F10), then the cases of its second
review. "Sign-off run" is `signoff run signoff/abbisa.toml` in CI; its figures are in the README's
results table and come from the schematic netlists (no block is drawn yet). Other figures name
their run.

| Finding | Shown by | Figure | State |
|---|---|---|---|
| F1 input has nowhere to go in hold | S4 in abbisa_swcap (and, in power-down, its pd twin); node guard `benches/guard.inc` in func, thd20k, thd200k, power, offset, droop, startup (voids the run if inp, inn, X or G leave 0..vdd); S4 left out in a copy (at tt) voids func through the guard: inp 1.94 V above vdd (not a [[fault]]: a voided run is an error, not a catch; pending) | func, thd20k: guard lines in each run's log; no node left the rails at tt and ss; at ff G+ dips 1.2 mV below vss in func (pending) | shown at tt, ss, ff |
| F2 Miller polarity | Gm1 inverting per side (PMOS pair, G = drain), Gm2 non-inverting (gp into xp through the mirror); func holds levels of both signs | func tt: +40 nA per side held -79.92 nA, -40 nA held +79.91 nA; worst error -0.107 % (CI run) | shown; the hold-phase G waveform plot is not made yet (pending) |
| F3 stability near full scale | stb at idc = 0 (locked row pm_loop) and at +-full scale (project stretch row pm_loop_fs), both modes, every corner; Rz ~1/gm1 (design note 20) | CI run: pm_loop worst 52.5 deg (ss, mode 0); pm_loop_fs worst 46.9 deg (ss, mode 0) | shown, met |
| F4 CM loops fight over X; CMFB_G changes with phase | CMFB_X drives vbx only while phi2 is low and holds it on a 25 fF cap in hold; vbx moves only the CM pair; stb_cmfb reports CMFB_G's worse state (sampling, hold); offset with 30 mismatch samples and the self-copy load | CI run: pm_cmfb_g worst 65.1 deg (ss, mode 1; worse of sampling and hold); pm_cmfb_x worst 95.2 deg; offset 3 sigma 0.149 nA (30 samples, tt) | shown, met |
| F5 tracking error through CH | CH 150 fF, Iq ~19 nA (x ~2.1 in mode 0), S2 dummies; thd20k and thd200k at every corner | CI run: thd_20k worst -58.7 dBc (ss; tt -67.4); thd_200k worst -66.1 dBc (ff) | shown, met; the model's tracking term against transistors comes with the model (pending) |
| F6 start-up: pd exit, mode 1, dead bias | startup bench: supply ramp, pd exit at 2 ms, mode flip at 4 ms, both modes, every corner; `measure.settle` gives no value when never settled (tests/test_settle.py) | CI run: no value at any corner: the node guard voids the run at the power-down exit (design note 24) | open (pending); the run with iref removed is not made yet (pending) |
| F7 noise budget | the stretch row sndr_model, a .noise estimate with kT/C on the model | - | not built: comes with the model (pending) |
| F8 CI time | settling counted in clock periods (thd20k 10, thd200k 10, func 4, offset 4 of 8) ; offset samples at tt only | CI run: 25 min 27 s on 8 cores; each bench's longest run in the README | shown |
| F9 power sign and count | power = -vdd * mean(i(Vdd)), the IP and iref alone on Vdd; load, inputs, clock on their own sources | CI run: power 238.3 nW at tt | shown, met; per-block current table: bias 14.1 nA besides iref (block bench bias, tt), clock generator 3.9 nW (block bench clkgen, tt); the core's share is the remainder |
| F10 func's worst hides a sign | `measure.func` prints the signed error of largest magnitude; tests with unequal errors in both orders and garbled records (tests/test_measure.py) | pytest in CI | shown |

## Second review of the plan (cases)

| Case | Shown by | Figure | State |
|---|---|---|---|
| 1. Gm1 cannot sink a full-scale step; X runs away | func's +40 -> -40 nA step at every corner; project row x_step_margin (X at least 100 mV from either rail) | with a 60 nA tail X+ came within 55 mV of vdd at ss (func, sign-off sim at ss); with 75 nA (CI run): X 189 mV from a rail at tt, 210 mV at ss; at ff the run printed 164 mV but was voided by a G dip (pending) | held (partly: X neared the rail and then settled); fixed by the tail; kept as a row |
| 2. Locked rows can pass on the schematic though required after extraction | the rule stands with the core's layout item in `signoff/pending`: once the core is drawn, every locked transistor row runs on the extracted abbisa_core, and each stays open until it passes that way | - | not built yet (the core is not drawn) |
