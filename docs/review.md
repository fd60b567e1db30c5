# Abbisa — design-review findings and where each is shown

One row per finding of the design review of the plan (F1-F10), then the cases of its second
review. "Sign-off run" is `signoff run signoff/abbisa.toml` in CI; its figures are in the README's
results table and come from the schematic netlists (no block is drawn yet). Other figures name
their run.

| Finding | Shown by | Figure | State |
|---|---|---|---|
| F1 input has nowhere to go in hold | S4 in abbisa_swcap (and, in power-down, its pd twin); node guard `benches/guard.inc` in func, thd20k, thd200k, power, offset, droop, startup (voids the run if inp, inn, X or G leave 0..vdd); S4 left out in a copy (at tt) voids func through the guard: inp 1.94 V above vdd (not a [[fault]]: a voided run is an error, not a catch; pending) | func, thd20k: guard lines in each run's log; no node left the rails at tt and ss; at ff G+ dips 1.2 mV below vss in func (pending) | shown at tt, ss, ff |
| F2 Miller polarity | Gm1 inverting per side (PMOS pair, G = drain), Gm2 non-inverting (gp into xp through the mirror); func holds levels of both signs | func tt: +40 nA level held -79.93 nA, -40 nA held +79.93 nA (sign-off run) | shown; the hold-phase G waveform plot is not made yet (pending) |
| F3 stability near full scale | stb at idc = 0 (locked row pm_loop) and at +-full scale (project stretch row pm_loop_fs), both modes, every corner; Rz ~1/gm1 (design note 20) | sign-off run: pm_loop and pm_loop_fs rows | shown |
| F4 CM loops fight over X; CMFB_G changes with phase | CMFB_X drives vbx only while phi2 is low and holds it on a 25 fF cap in hold; vbx moves only the CM pair; stb_cmfb reports CMFB_G's worse state (sampling, hold); offset with 30 mismatch samples and the self-copy load | sign-off run: pm_cmfb_g, pm_cmfb_x, offset | shown |
| F5 tracking error through CH | CH 150 fF, Iq ~19 nA (x ~2.1 in mode 0), S2 dummies; thd20k and thd200k at every corner | sign-off run: thd_20k, thd_200k | shown; the model's tracking term against transistors comes with the model (pending) |
| F6 start-up: pd exit, mode 1, dead bias | startup bench: supply ramp, pd exit at 2 ms, mode flip at 4 ms, both modes, every corner; `measure.settle` gives no value when never settled (tests/test_settle.py) | sign-off run: startup | see pending; the run with iref removed is not made yet (pending) |
| F7 noise budget | the stretch row sndr_model, a .noise estimate with kT/C on the model | - | not built: comes with the model (pending) |
| F8 CI time | settling counted in clock periods (thd20k 10, thd200k 10, func 4, offset 4 of 8) ; offset samples at tt only | wall time of the sign-off run, in the README | shown |
| F9 power sign and count | power = -vdd * mean(i(Vdd)), the IP and iref alone on Vdd; load, inputs, clock on their own sources | sign-off run: power | shown; per-block current table: bias 13.8 nA besides iref (block bench bias, tt), clock generator 3.9 nW (block bench clkgen, tt); the core's share is the remainder |
| F10 func's worst hides a sign | `measure.func` prints the signed error of largest magnitude; tests with unequal errors in both orders and garbled records (tests/test_measure.py) | pytest in CI | shown |

## Second review of the plan (cases)

| Case | Shown by | Figure | State |
|---|---|---|---|
| 1. Gm1 cannot sink a full-scale step; X runs away | func's +40 -> -40 nA step at every corner; project row x_step_margin (X at least 100 mV from either rail) | with a 60 nA tail X+ came within 55 mV of vdd at ss (func, sign-off sim at ss); with the 75 nA tail see the sign-off run's x_step_margin | held (partly: X neared the rail and then settled); fixed by the tail; kept as a row |
| 2. Locked rows can pass on the schematic though required after extraction | the rule stands with the core's layout item in `signoff/pending`: once the core is drawn, every locked transistor row runs on the extracted abbisa_core, and each stays open until it passes that way | - | not built yet (the core is not drawn) |
