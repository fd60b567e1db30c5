# Abbisa — design notes

Each design failure met while building the cell: what failed, its cause, the fix. Figures are
from the schematic netlists (xschem), in ngspice 45, at the corner named; "block bench" means
`benches/blocks/NAME.sp`, "scratch" a hand run outside the sign-off.

## Gm1 and CMFB_G

1. **G common mode stuck high (0.54 V for vref_g 0.19 V, tt, scratch operating point).** CMFB_G's
   diode (0.15u/15u) was meant to be 1/12 of a Gm1 load (0.5u/4u), but in this kit a narrow long
   NMOS does not scale by W/L: the ratio came out 4.5, so at CMFB_G's full output the loads still
   sank less than the pair gave. Fix: the diode is a stack of four devices of the load's own finger
   (0.5u/4u); scratch DC: ratio 12.8 (tt), 17.8 (ss), 10.6 (ff).
2. **CMFB_G phase margin 34 deg (mode 0) and 22 deg (mode 1) at tt (stb_cmfb).** With the whole
   30 nA load on vbn, the CM loop's crossover (0.5-2.8 MHz) sat beside the vbn pole (a 12:1 mirror
   with large load gates). Fix: each Gm1 load is a fixed part on vbias (4 unit fingers, ~24 nA) and
   a part that CMFB_G moves (a stack of two 0.5u/4u devices, 2x its diode, ~5 nA). stb_cmfb, tt:
   72 deg (mode 1) and 86 deg (mode 0).
3. **Fixed load sized by the unit ratio sank 28.6 nA, not 20 nA (4 units, G at 0.095 V, tt; scratch operating point of stb_cmfb's deck).** A
   weak-inversion NMOS unit's current depends on VDS (~20% more at the X level than as a diode,
   ~50% at ff 70 C), and W ratios miss by up to 30%. Fix: fixed loads trimmed to 3 + 1 unit
   fingers, which centres CMFB_G's range at tt (G CM 13 mV above vref_g).
4. **A first attempt at a class-AB Gm1** (common source held at vref_x + Vsg by a flipped voltage
   follower, for the full-scale step of the second review) put the follower's feedback device in
   triode: its gate would have to sit above the common source at ff and at ss alike. Not kept; see
   the step case under Sampling loop.

## CMFB_X

5. **X common mode at 0.67 V for vref_x 0.40 V (tt, scratch operating point).** The X-side devices
   of the PMOS sense pairs drained into a PMOS diode, which sits about |Vgs| below vdd, above the
   pairs' common source: the X-side devices ran reversed. Fix: they drain into an NMOS diode whose
   mirror draws on the PMOS diode. Scratch: X at 0.412 V.
6. **vbx hold switch**: vbx sits about |Vgs,p| below vdd, where a minimum NMOS switch is off. Fix: a
   PMOS hold switch gated by phi2 (on in sampling and in the non-overlap gaps, off in hold). The
   port phi1e of the architecture's table is phi2 in abbisa_cmfb_x for that reason.

## Gm2

7. **G common mode 0.02-0.03 V at ff 70 C** for a core device w=2u l=2u at 7.5 nA (scratch DC),
   which leaves Gm1's NMOS loads no VDS. Fix: the core is 0.15u/8u (VGS at 7.5 nA: 0.16 V tt,
   0.24 V ss, 0.07 V ff); vref_g comes from six such devices in series (bias block).
8b. **CMFB_G had no loop gain at ff, mode 0** (|T| 0.94 at DC, stb_cmfb): G CM ~0.09 V leaves
   Gm1's loads near triode at 70 C. A core of 0.15u/16u raised G (0.11 V) and mended it, but
   moved the core into moderate inversion at the peaks: thd20k fell to -51.3 dBc at tt (from
   -67.6 with 0.15u/8u, sign-off run and trial run). Kept 0.15u/8u and raised Iq to ~19 nA
   (vref_g feed Iu/3.3; block bench: core 9.5 nA tt, 9.4 ss, 10.3 ff), which lifts G at ff
   enough for a crossover (stb_cmfb ff mode 0: 157 deg); the moved load went from 2x to 3x.
8c. **thd20k -54.5 dBc at ss** (limit -55) with 0.5u/2u PMOS mirrors in Gm2: the mirror pole
   is slow on the low-current side of the class-AB pair. 0.5u/1u gave -54.96 dBc (trial run,
   ss); with Iq ~19 nA see the sign-off run.
8d. **X CM 25 mV above vref_x at tt** (stb_cmfb operating point): at CMFB_X's balance the CM
   pair gave more than X needs. CM pair 0.65u/4u instead of 1u/4u: +6 mV (tt), -4 mV (ss),
   +31 mV (ff, mode 0).

## Bias

8. **Units 54% high at first (block bench).** NMOS mirrors in weak inversion follow VDS: the root
   now has input cascodes and one output cascode per unit; vbias comes from a unit whose drain is
   held at the X level; ratios are series stacks of identical NMOS or PMOS (L scales within 4%).
9. **The source's 1 GOhm takes 2-8% of iref** with the pin at two NMOS VGS (block bench); a third cascode lost
   more than it mended at ff, and was dropped.
10. **Long NMOS leak more here** (w=0.15u l=1u: ~3 nA off at ff 70 C, l=0.13u: ~0.17 nA; scratch DC). Off NMOS
    switches and pd clamps are minimum length; PMOS switches are long.
11. **A wire load on a deleted net** made the block bench's operating point fail silently; removed.
12. **vref_g fed for a w=2u l=2u core gave the real core (0.15u/8u) 5.7 nA** (block bench, tt); the
    feed was raised to Iu/4: 7.8 nA (tt), 7.6 (ss), 8.5 (ff).

## Clock generator

13. **Long NMOS in the delay stages drew 1.9 nA static at tt** (block bench; off current grows with L here). Fix:
    minimum NMOS, delay and current limit from long PMOS (0.15u/1.5u); 0.25 nA static at tt (block bench).
14. **The first sizing gave phi1e only 0.82 ns ahead of phi1 at ff.** Two stages more in the early
    chain and in each feedback chain: 1.66 ns (ff, block bench).
15. **False non-overlap figures (0.02 ns) from coarse steps at the edges** with default tolerances:
    the block bench uses method=gear, reltol=1e-4, and one trig/targ measure per interval.
16. **The clock generator's operating point fails** (gmin and source stepping): the benches give
    `.nodeset` on phi1, phi1e, phi2 for the state they start in.

## Sampling loop

19. **Full-scale step (second review of the plan): X ran toward a rail at ss.** With a 60 nA Gm1
    tail, the +40 -> -40 nA step in func drove X+ to 55 mV below vdd and inn to 1.6 mV below vdd
    at ss (func, sign-off sim, ss; X DM peak 674 mV); the run settled but had no margin. Gm1 can
    sink only half its tail per side while CH couples X's rise into G. Fix: tail 75 nA (X DM peak
    206 mV at ss in a trial run); the project row x_step_margin (func) holds X 100 mV from either
    rail. An adaptive (class-AB) tail was tried in scratch and not kept (note 4).
20. **Loop crossed at its high poles at full scale (stb: 39 deg at tt, +-40 nA, Rz ~1.6 MOhm).**
    Above the Rz-CH zero the loop gain flattens at about gm2*Rz, which exceeded 1 at full
    scale. Rz ~0.8 MOhm (5u/4u): stb 59-99 deg at zero input and 53-97 deg at full scale.
21. **Droop 0.46 nA at ff** (limit 0.4; sign-off run): Iod still rang at 1 us after the hold
    began (1.5 MHz, the load's loop taking the 80 nA step), so Iod(t_h+1 us) was off by ~0.6 nA;
    the leakage droop itself was ~0.21 nA. With the 0.15u/8u core and the 3x moved load the
    ringing is gone by 1 us: 0.207 nA (droop, ff).

## Benches

17. **The hold-state operating point does not converge**: H floats on CH in hold. stb_cmfb gives
    every node a 1 TOhm shunt (at most 1.3 pA; see the deck). The transient benches start with the
    clock high (sampling), where H is joined to X.
18. **A bench's `.param mode` overrode the row's `at = {mode}`**: decks of rows with `at` leave mode
    to the sign-off.
22. **startup: inp 2.3-3.0 V above vdd** (node guard, startup at tt): an ideal 20 nA source into
    the unpowered cell charges the 20 fF input during the 10 us ramp, and in power-down nothing
    sank the input. Fixes: S4 also closes in power-down (an NMOS on pd beside S4; abbisa_swcap
    has a pd port); the bench applies the input from 0.1 ms, after the supply, as its stage would.
24. **startup: inp 3.5 V at the power-down exit** (startup at tt, scratch rerun to 2.4 ms with
    the node voltages written out: inp-vdd peaks 2.30 V at 2.020 ms, inn -0.136 V at 2.012 ms).
    When pd falls, the S4 twin opens and the next sampling phase sends the 40 nA input into X,
    but the bias (vref_x slowest, ~0.2 ms) and so Gm2 are not back yet: nothing sinks the input
    for ~10 us. Open: S4's twin must hold the inputs joined until the bias is back (a ready
    signal from abbisa_bias), or the bias must restart within a few microseconds. The startup
    row stays open until then.
23. **Control-block arithmetic on .param values** (`from={10*tper}` in a meas) is not evaluated
    in ngspice's .control: power and offset write their windows in us.

56. **droop 11.85 nA at ff was the load's settling; the settling then missed its own row**
    (droop at tt, ss and ff, sign-off sims of 0704a85, extracted leaves, netlist before note 54).
    The old window read Iod at t_h + 1 us, while the load was still 12 nA off (note 48). Fix: a
    50 us hold; a line fitted to Iod over its last 20 us; t_s the first time after which Iod stays
    within 0.04 nA of that line; droop over 25 us from t_s. droop_na 0.059 (tt), 0.043 (ss) and
    0.243 nA (ff, limit 0.4). The settling time is the project row hold_settle (at most 5 us):
    13.0, 11.8 and 9.2 us. The load settles in about 3 us, but G's CM then rises about 0.5 mV
    between 3 and 10 us into the hold, both sides alike with G's DM flat, and the held current
    follows it by about 0.49 nA (tt record). CMFB_G, with no DC gain, is still moving after the
    full-scale step; no run has isolated it. Listed.
57. **The block benches biased their leaves away from the cell's levels** (gm1, cmfb_g and cmfb_x
    block benches at tt, ss and ff on the cell's own abbisa_bias, sign-off sims of 4b4faa2,
    extracted leaves, netlist before note 54). Gm1's gm is 0.83-1.11 uS at vref_g and 45 mV
    below, so gm1_gm holds; but at ff G's output conductance is 72 nS at vref_g and 242 nS at
    vref_g - 45 mV, a gain of about 3.4 per side on G's low side, where the loads leave
    saturation. CMFB_G's stack current summed over both pairs moved 0.14 % at +-90 mV DM a side
    (the old row's figure), but its CM sensitivity, 40.8, 45.2 and 37.1 nS at zero DM, falls to
    8.5, 7.1 and 11.2 nS there (-79, -84 and -70 %): each sense pair is steered to one side.
    cmfb_g_range is now that change; it misses and is listed until CMFB_G senses linearly.

58. **offset: sample 15 finds no operating point again** (offset at tt, 30 samples, the
    tolerance run of 8ec4e44, extracted leaves). Gmin and source stepping and the transient
    operating point stop with 'timestep too small' at node xref.src, the reference's output. The
    same deck with the ngspice operating point alone (scratch, sample 15's draw): with the
    reference's 1 TOhm and the recentred bias of note 54 it fails; with 1 GOhm and the bias of
    83751bc it converges; with 1 TOhm and that bias, or 1 GOhm and the recentred bias, it fails.
    So both the reference's higher impedance and the new bias point make that draw harder for the
    solver. Tried on sample 15 (scratch): a nodeset of both reference pins at 0.24 V (then the
    trouble moves to node sp), and the reference's output resistance at 100 GOhm, 10 GOhm and
    1 GOhm; none converged. The other 29 samples give -0.056 to +0.099 nA, mean +- 3 sigma
    -0.111 to +0.135 nA. Listed until the bias's operating point no longer hangs on nA nodes.

## Corners: G room, CM accuracy, power-down exit

25. **G 85 mV at ff 70 C, loads in triode** (stb_cmfb operating point, ff mode 0, sign-off sim): the
    Gm2 core's VGS at 9.5 nA was 85 mV, and about 20 mV on the low-current side at full scale. A DC
    sweep of the core device (scratch) showed that no sg13_lv_nmos geometry gives more VGS at 2 nA
    without leaving weak inversion at 42 nA (0.15u/8u already has half its low-current gm/ID there).
    - Attempt 1: one NMOS diode (1u/4u) under the core's common source `vs`. It lifted G, but by
      0.12 V at ff and 0.25 V at ss, and by ~0.1 V more in mode 1: at ss mode 1 G rose to ~0.8 V
      and CMFB_G lost its crossover (stb_cmfb ss mode 1: "loop gain never reaches 1"). The review of
      the change found the same from hand numbers. Not kept.
    - Attempt 2: `vs` from a flipped voltage follower (an NMOS follower from vref_x at 2.5 nA, an
      NMOS shunt). With a wide shunt (2u/1u, then 0.5u/8u) the follower had 25-40 mV of VDS at ff
      and ran in triode, so `vs` fell to 0.04-0.09 V there (scratch operating points).
    - Fix: shunt 0.15u/30u, so that its gate sits ~0.1-0.3 V above `vs`, follower 0.15u/60u, and in
      mode 1 `vs` is tied to vss by an NMOS on mode. `vs` is 0.135-0.146 V at tt, ss and ff in mode
      0 and ~0 in mode 1 (stb_cmfb operating points); G's CM at ff mode 0 is 0.19 V. func at ff is
      valid again (the guard's G minimum is 15 mV on the full-scale step) with err_pct -0.42 % and
      x_margin_mv 166 (sign-off sim at ff, before the power-down exit was added).
26. **CMFB_G error after the lift** (stb_cmfb operating points, mode 0): G's CM fell 22-55 mV below
    vref_g because the fixed Gm1 loads had been trimmed at the old G level.
    - Attempt 1: moved share 6x (1.5u moved fingers): the error did not fall (-28 mV tt, -53 mV
      ff) and pm_cmfb_g fell to 40 deg (ss mode 1). The CMFB_G tails (0.5u/4u on the 1u/4u vbp unit)
      gave 3.2 nA, not 2.5, and the NMOS load fingers of 0.75u missed the 1u vbias unit by 17 % across
      corners.
    - Attempt 2: every ratio on unit widths (fixed fingers 1u, CMFB_G tails 1u/8u, diode stack
      1u/4u, moved fingers 1u, ratio 4): -22 mV tt, -55 mV ff, -12 mV ss. At ff 70 C the CMFB_G
      diode stack has 46 mV across four devices, below 4 UT, so it is not saturated and the mirror
      into the moved loads gains 25 % there.
    - Attempt 3: the fixed part set to 3.75 units to centre the spread: G CM error +0.6/+21 mV (tt,
      mode 0/1), -24/+10 mV (ff), +9/+25 mV (ss); pm_cmfb_g 54.5 deg worst. Kept. The +-10 mV that
      the startup bench asks is not reached: a CMFB_G with DC gain (a high-impedance vbn with its
      own compensation) or a saturated diode (a level shift) is needed, and is listed.
27. **Power-down exit**: the switches' pd twin and the clock generator now take `pdi` from
    abbisa_bias, high until a ~0.6 nA timer has charged 0.3 pF past an inverter's threshold (about
    0.4 ms in mode 0; startup at tt shows the cell ready ~0.2 ms after pd falls). A first netlist
    shared the node name of the NOR's series node with the vbr replica stack (nr1), which pulled
    vbr to vdd and drew 150 nA (block bench bias, tt); renamed. A Schmitt trigger on the timer was
    bistable in the operating point and stopped it at several corners, and the Gm1 and Gm2 clamps
    on `pdi` stopped every operating point (the clamps and the bias loop then wait on each other),
    so the inverter stays and the clamps stay on pd.
28. **pm_fs_deg 419 deg at ss mode 0** (stb, sign-off sim): cph unwraps from DC, and at full scale
    the loop's phase started a turn away, so 180 + phase read 419. stb and stb_cmfb now bring each
    margin into -180..180 deg; the same loop reads 59 deg.
29. **The drawn leaves were simulated from their schematics** in signoff/abbisa.toml: a [[cell]]
    with a `netlist` key is included as that netlist, and the layout key was then not used (each
    run's cells.spice lists what was simulated). The `netlist` key is gone from the four drawn
    leaves, so their extracted layout is simulated; every figure before this note is from the
    schematic. First figure on the extracted leaves: pm_cmfb_g 49.9 deg at tt mode 0 (stb_cmfb,
    sign-off sim), 51.7 deg on the schematic.
30. **stb_cmfb found no hold-state operating point at ff mode 1** (gmin, source stepping and the
    transient fallback all failed). In hold, H floats on CH and vbx on CMFB_X's hold capacitor,
    so their DC levels are set only by leakage and the 1 TOhm node shunts. With vbx left to the
    shunt it fell, the CM pair turned fully on and X rose to 1.29 V in the points that did
    converge (scratch runs). Fix: vbx is held at its sampling-state level through 1 GOhm in the
    hold run, and the shunts are 100 GOhm, which puts H at 0.33 V (0.32 V while sampling) at ff
    mode 1. The hold-state margin read 48.6-52.3 deg over the converged variants (scratch runs),
    and the bench now gives 53.4 deg in hold and 59.4 deg sampling at ff mode 1, every operating
    point by gmin stepping (stb_cmfb, sign-off sim, extracted leaves).
31. **pm_loop 41 deg at ss mode 0 on the extracted leaves** (stb, sign-off sim; 51.6 deg on the
    schematic): the extracted wiring on G, X and the Gm2 mirror nodes lowered the non-dominant
    poles by a few per cent each, and the loop lost ~10 deg at 0.1-1 MHz (Tian's T of both
    netlists side by side, stb at tt, scratch). Swapping any single leaf back to its schematic
    moved the margin by under 4 deg: the loss is spread over the leaves. At zero input Rz (5u/4u,
    ~0.7 MOhm) was well under 1/gm2 (~2.3 MOhm), which leaves a right-half-plane zero near
    0.7 MHz. Fix: Rz 2.5u/4u (~1.4 MOhm); with a scratch sweep of Rz's width on the extracted
    netlist (5u 41 deg, 3.5u 50 deg, 2.5u 62 deg at ss mode 0; full scale and mode 1 at least
    60 deg), then on the redrawn swcap pm_loop is 56.3-77.5 deg and pm_loop_fs 56.1-114 deg
    over tt, ss, ff and both modes (stb, sign-off sim, extracted leaves).
32. **stb printed no figure when the full-scale phase never fell through -180** (stb at tt on the
    extracted leaves): at full scale the phase first rises by about a half turn near 20 kHz, so
    the gain-margin measure found no crossing and voided the run. The gain margin is now
    measured at zero input only (gm_db is printed, not a row), and the phase is referred to its
    turn at DC before the margin is read.
33. **Droop 1.12 nA at ff on the extracted leaves** (droop, sign-off sim; 0.073 nA on the
    schematic, same Rz). G holds (DM constant within 0.6 mV over the hold) and so does H; the
    error is the load's settling. When S3 closes, the load (a second core, sampling) takes the
    full-scale step: its Gm1 slews G for ~0.6 us, and its X, which is the IP's X, then returns
    from -112 mV DM with a slow tail (20-40 mV/us at t_h + 1 us). The IP's X node (about 28 fF a
    side extracted) passes C dV/dt, ~0.5 nA a side, into the ammeters at the start of the droop
    window. Leaf swaps back to the schematic (scratch): only Gm2's drops it much (0.53 nA).
    - Attempt 1: Gm2 mirrors 0.5u/0.5u (scratch, extracted netlist edited): 1.27 nA. Not kept.
    - Attempt 2: Rz back to 5u/4u on the extracted netlist (scratch): 0.90 nA. Not kept.
    - Attempt 3: CH 8u x 8u (~0.1 pF) on the extracted netlist (scratch): 0.34 nA, but pm_loop
      fell to 41 deg at ss and 45 deg at tt (stb, scratch). CH 9u x 9u gave 0.82 nA. Not kept.
    With the leaves' parasitic capacitors taken out of the extracted netlist (scratch) the droop
    is 0.054 nA; without those on X alone 0.45 nA, on G alone 0.65 nA, and taking out the
    X-to-G coupling of the Gm2 tracks (0.67 fF on gp-xp, 0.014 fF on gn-xn) changed nothing.
    The row stays open with 1.12 nA: the next step is a loop that settles a full-scale step in
    well under 1 us at ff (CH and Rz retuned together) or less X capacitance.
37. **CMFB_G's tails in triode at ss, 1.08 V** (stb operating points on the extracted leaves): with
    `vs` lifting G to 0.46 V (0.53 V on G- at full scale), the PMOS sense pairs (0.5u/4u at
    1.25 nA) put their sources at ~1.06 V, ~20 mV under vdd. The sense devices are now 2u/1u
    (W/L 2, same area, so the same offset): |VGS| ~85 mV lower. pm_cmfb_g 49.9-66.6 deg and
    pm_cmfb_x 70.4-86.4 deg over tt, ss, ff and both modes, every operating point by gmin
    stepping (stb_cmfb, sign-off sim, extracted leaves); thd20k at ss did not change (-47.1 dBc).
38. **thd20k -47 dBc at tt and ss, -38 dBc at ff on the extracted leaves** (thd20k, sign-off sim;
    the follower-held `vs` of note 25 in place). On the schematic the same circuit gave -53.3 dBc
    at tt, and with `vs` tied to vss (scratch netlist) -60.6 dBc. The held errors follow
    slope x v^2 (a fit over the 64 samples at tt: -1.39 nA per unit slope at full amplitude), a
    lag of ~1.8 us at the peaks: the core's total current rises with |signal| (class AB), the
    follower loop (crossover ~85 kHz) lets `vs` lag it, and when S2 opens `vs` keeps settling to
    the held currents' level, so the held I0 moves by the lag. With `vs` tied to vss on the
    extracted leaves (scratch): thd20k -57.9 (tt), -56.0 (ss), -70.0 dBc (ff), and func at ff is
    valid (G's minimum 18.9 mV) with err_pct 0.43 % and x_margin_mv 219: the Gm1 load ratios and
    CMFB_G of notes 26 and 37 give G the room at ff that the lift was made for. The follower is
    removed (its 2.5 nA too); the core's sources and the vref_g replica stack are on vss again,
    and abbisa_gm2 has the plan's ports. First checks on the schematic: pm_loop 70.1-85.1 deg,
    pm_loop_fs 32.9 deg at ff mode 0 (stretch, listed), pm_cmfb_g and pm_cmfb_x met at tt and ff;
    at ss stb_cmfb found no hold-state operating point (listed).
39. **After the follower was removed, droop 5.36 nA and pm_loop_fs 29 deg at ff** (droop and stb,
    sign-off sim, extracted leaves). The held current is flat from 1.5 us on (-79.7 to -79.6 nA)
    and G holds within 0.5 mV, but at t_h + 1 us the load's step response is 5 nA off. An Rz
    sweep on the extracted netlist (stb, scratch, mode 0): 2.5u gives 59.6 deg at ff zero input,
    29 deg at ff full scale and 53.5 deg at ss; 3.5u 47 deg at ff full scale and 41 deg at ss;
    5u 56 and 31 deg. Rz 5u made the droop 11.1 nA (scratch), so the overshoot at the start of
    hold is not the small-signal margin alone. Rz stays 2.5u/4u (pm_loop met at every corner);
    droop and pm_loop_fs are listed.
40. **Power 263.7 nW at tt after the follower was removed** (CI run, extracted leaves; 243.9 nW
    before): with the core and the vref_g stack both on vss, Gm2's Iq at the cell's vref_g is
    25.6 nA (gm2 block bench), not the ~19 nA of the plan. Attempt: the vref_g feed 1u/17u
    (Iq 19.7 nA at tt, 18.5 at ss, 21.6 at ff): power 251.7 nW, thd20k -55.05 dBc at tt and
    -53.9 dBc at ss (sign-off sim, extracted leaves). Not kept: with x = 40/Iq larger the ss
    corner loses THD faster than the power comes down. The feed stays 1u/13u; power is listed,
    and the next step is a current saved elsewhere (Gm1's 75 nA tail has 308 mV of X margin at
    ss to give, func at ss).
41. **Operating points lost at single corners and seeds** (CI runs, extracted leaves): stb at ss
    mode 1, +full scale, and offset at seed 15 found none (gmin, source stepping and the
    transient fallback all failed). 1 TOhm node shunts (`.option rshunt=1e12`, at most 1.3 pA)
    cured both and moved the zero-input margin by 0.01 deg; offset at seeds 6 and 28 still finds
    none, and stb_cmfb's hold state at ss mode 0 neither (listed). Over the 28 seeds that ran,
    offset lies between -0.066 and +0.101 nA.

42. **Power 263.7 nW at tt: Gm2's in-cell Iq was set by CMFB_G's error, not by vref_g**
    (operating point of the whole cell at tt, mode 0, schematic, scratch): G's CM sat 16.4 mV
    above vref_g, so each core device ran at 17.5 nA instead of the 12.8 nA that the gm2 block
    bench gives at vref_g, and Gm2 drew 81 nA of the cell's 197 nA. The error was +17.5 mV at tt,
    about +23 mV at ss and +0.4 mV at ff in mode 0 (stb_cmfb operating points, CI run, extracted
    leaves): the fixed Gm1 loads on vbias were short of Gm1's tail at tt and ss. A decomposition of
    the held errors of the CI run's thd20k records (a least-squares fit over the 64 samples) put
    most of the HD3 in a term proportional to slope x level^2 (-0.29 nA at tt and ss, -0.11 nA at
    ff); it grows as the in-cell Iq falls, which is why the vref_g attempt of note 40 cost ss its
    margin.
    - Fix: the vbias reference runs at ~1.16 Iu (XM29, the feed that gives back the level shifter's
      current, 1u/14u instead of 1u/32u), which raises every fixed load and both unit sinks at X by
      the same share. A sweep of XM29's length at tt (schematic, scratch) moved G's CM error from
      +16.4 mV (32u) to +5.5 (16u) and -1.4 mV (12u), and X's from +10.5 to +0.9 and -5.1 mV.
    - 1u/16u (sign-off sims, extracted leaves): power 250.9 nW; thd20k -59.2 (tt), -55.4 (ss),
      -63.0 dBc (ff); G CM error -10.1 to +13.4 mV over tt, ss, ff and both modes.
    - 1u/14u, kept (sign-off sims, extracted leaves): power 247.8 nW at tt, thd20k -55.4 dBc at ss;
      pm_loop 49.0-73.6 deg and pm_loop_fs 45.4-61.3 deg over tt, ss, ff and both modes (ff mode 0
      full scale 53.1 deg, 29.1 before); pm_cmfb_g 47.8-102 deg and pm_cmfb_x 74.1-81.0 deg.
    - Cost: droop at ff is 11.9 nA (5.4 before, droop, sign-off sim): with less in-cell Iq the
      load, a second cell taking the full-scale step, settles more slowly, and the bench reads its
      settling at t_h + 1 us (note 39). ss keeps 0.4 dB of THD margin.
43. **stb_cmfb lost its hold-state operating point at ss mode 0 and tt mode 1** after note 42
    (sign-off sim): in hold each H floats on CH, and its DC level rested on the 100 GOhm node shunts
    alone. H is now held at its sampling-state level through 1 GOhm in the hold run, as vbx is
    (note 30); 1 nS is under 1e-2 of CH's admittance at CMFB_G's crossover. Every hold-state point
    then converged (stb_cmfb at tt, ss and ff, both modes, sign-off sim, extracted leaves).

44. **startup voided at the power-down entry: G dips 2.5-8 mV below vss for ~5 ns** (startup,
    sign-off run on a fresh clone, extracted leaves). A scratch transient at tt, mode 0, saving
    every node of the loop (the startup deck cut at 1.19 ms) shows the order: when pd rises the
    bias gates vbias and vbn fall, and while G's pd clamps pull G to vss, Gm1's loads on those
    gates enter triode, so their channel charge couples the falling gates onto G (about 180 fF
    of gate to G per side in triode against CH's 150 fF). The same run shows G resting 9.8 nV
    below vss after 0.19 ms of power-down, as the supply bench finds (G 1.3 nV below vss at tt
    with the clock on).
    - Attempt 1, the pd clamps 0.15u/2u instead of 0.15u/0.13u (so that G reaches vss after the
      bias gates have fallen): the scratch run at tt, mode 0 kept G above vss through the pd
      entry (least +80 uV) and at +5 uV over the whole power-down, and the layout stayed clean
      in DRC and LVS (gate contact 0.35 um out). The sign-off sims of startup at tt, ss and ff in
      both modes then found G 18-24 mV below vss elsewhere in four records, and two stopped on
      the supply ramp ('timestep too small' at iref, tt mode 0 and ss mode 1). Not kept. Scratch
      reruns of ff mode 0 and tt mode 1 with G saved place the new dip at the pd exit: G+ and G-
      at -21 to -23 mV just after 1.2 ms, for up to 6.5 us. The long clamp's channel charge
      (about 3.6 fC at 0.15u x 2u) goes half onto G when pd falls, about -11 mV on G's 170 fF, and
      the falling gate couples the rest. A clamp with a half-size dummy on the inverse of pd,
      as S2 has, would take that charge back; it needs pd's inverse at Gm1, a port that the
      drawn leaf does not have, and was not built.
    The row stays pending: at ss and ff the CM errors stay outside +-10 mV in any case (note 42).
45. **offset: seeds 15 and 28 find no operating point** (offset, sign-off run on a fresh clone,
    extracted leaves; seeds 6 and 28 with the netlist before note 42). ngspice's gmin and source
    stepping and its transient operating point stop with 'timestep too small' at node iref.
    Tried on seed 15 and 28 (scratch `op` of the offset deck): nodesets of all 189 node voltages
    from seed 1, node shunts of 100 and 300 GOhm instead of 1 TOhm, itl1 = 1000 with 100 gmin
    and source steps, and a 200 us transient operating point (optran): none converged. Of
    gmin 1e-15 or 1e-10, KLU, abstol 1e-14, vntol 1e-8, other pivot tolerances, and no node
    shunts, only the last found seed 28's point, and none seed 15's. The
    circuit has its point: seed 15 powered up from a 10 us supply ramp (uic) to iref 0.254 V,
    vbias 0.127 V and vref_g 0.208 V at 100 us, beside seed 1's 0.253, 0.127 and 0.208 V. A
    ramped start without the preset would add the bias block's 0.4 ms ready delay to each of the
    30 runs. With the ready timer preset (uic, 10 us supply ramp, the timer node at vdd; scratch
    on seeds 1, 2, 15, 28) the held offsets came out as from the operating point (seed 1
    0.0175 nA against 0.0173, seed 2 0.0267 against 0.0268, seed 15 0.066 nA), but inp, inn, X
    and G all dipped 10-53 mV below vss on the ramp, so the guard voided every run, and seed 28
    stopped at 104 us ('timestep too small' at iref). The row stays pending with the 28 figures.

48. **droop 11.85 nA at ff against 0.4 nA: the figure is the load's settling** (droop, CI run on a
    fresh clone of 6226a0f, extracted leaves; `doc/hold_g.png`). The bench reads
    abs(Iod(t_h + 26 us) - Iod(t_h + 1 us)); the load cell, which takes the full-scale step into
    its X when S3 closes, reads -91.8 nA at t_h + 1 us, -81.0 at 2 us, -79.77 at 3 us and -79.67
    at 5 us, and the held current then moves 0.26 nA from t_h + 5 us to t_h + 30 us. To be within
    0.4 nA (0.5 % of 80 nA) at 1 us, the loop must settle in 5.3 time constants, so its time
    constant must stay under 190 ns, a crossover above 0.85 MHz in mode 0; stb gives 0.40 MHz at
    ff, mode 0. The crossover goes with gm1/CH: doubling it takes twice Gm1's current, where
    power is at 247.8 nW of its 250 nW, or half CH. Half CH was tried (scratch runs of the CI
    run's stb and droop decks with CH+ and CH- at 7.07u x 7.07u, extracted leaves): the
    crossover rose only to 0.70 MHz at ss and 0.57 MHz at ff, mode 0, pm_loop fell to 29.0 deg at
    ss and 32.5 deg at tt (46.7 at ff), and droop read 10.4 nA. Not kept; the row stays pending
    with this analysis and note 33's three attempts.

49. **G below vss around power-down, second and third attempts** (scratch transients of the startup
    deck of the CI run of 24dd778, tt and ff, mode 0, cut at 1.6 ms, every loop node saved,
    extracted leaves). With the pd clamps of note 44 (minimum NMOS, G to vss) the record shows
    three places, not one:

    | Where | tt, mode 0 | Cause |
    |---|---|---|
    | pd entry | G -5.0 mV for ~5 ns | G reaches vss ~7 ns after pd rises, while vbias still falls |
    | in power-down | G +150 uV after 10 us, -20 nV after 0.18 ms | X and H decay (0.42 to 0.07 V) and pull G through CH |
    | pd exit | G -2.5 and -3.1 mV for ~20 us | pd's fall couples onto G and vbn (-18 mV) while G is released at vss; it stays there until vbp and Gm1's tail return |

    This kit's narrow and long lv NMOS conduct well below their nominal threshold: a 0.15u/20u diode
    carries 0.42 nA at 0.1 V and 5.5 nA at 0.2 V, and a 3u/4u load 4.0 nA at VGS = 0 (DC sweeps at
    tt, scratch). So Gm1's fixed loads alone take G to within 1 mV of vss in ~30 us once vbias is
    at 0, whatever clamps it.
    - Attempt 2: each clamp through an NMOS diode to vss (the minimum switch in series with a
      0.15u/4u or 0.15u/20u diode, so that the clamp cannot hold G below the diode's level), and vbn
      clamped to vss in power-down (a minimum NMOS on pd), by an edit of the extracted Gm1: G still
      fell to ~0.5 mV within 30 us (the loads above), drifted to -0.19 mV by the end of power-down
      (tt), and the exit edge took it to -6.1 mV (tt) and -5.6 to -6.1 mV (ff): with G no longer
      held, pd's fall couples through Gm1's layout (the pd track beside vbn: 3.1 fF to vbn, 0.07 fF
      to gn, extracted) and through the switch. Not kept.
    - Attempt 3, as a bound rather than a circuit: the clamps' gates from a separate source that
      rises over 2 us after pd and falls over 2 us 30 us after pd's fall, when the bias and Gm1's
      tail are back (the best any delayed, slow clamp driver could do; tt). The exit fell to
      -0.09 mV (pd's own edge through the layout while G is held) and the entry to -1.1 mV (vbn,
      falling while CMFB_G's tails are off, couples through the moved loads in triode as G nears
      vss).
    With every current off in power-down, G rests within millivolts of vss, and each edge or decay
    that reaches it there takes it below vss by nanovolts to millivolts; the guard (F1) is kept as
    the bench defines it. Keeping G tens of millivolts above vss in power-down would need a bias
    current there larger than the loads' leakage at VGS = 0 (about 4 nA a unit at tt), which a
    power-down state does not have. The row stays pending. measure.settle on the six voided
    records of that CI run (scratch) gives 220 us (tt, mode 0) and 120 us (tt, mode 1) against the
    1000 us limit; at ss and ff the CM errors never settle within +-10 mV (note 42).
50. **startup stopped by ngspice while the ready logic switched** ('timestep too small' at iref): on
    the supply ramp at ss mode 0 (3.9 us, vdd 0.42 V; CI runs), and at tt mode 0 at 1.40 ms, as pdi
    fell 0.2 ms after the pd exit, in the CI run of ddf851b, whose supply ramp was written as 40
    straight pieces (which had carried ss mode 0 through its ramp). Both fall where the bias
    block's ready chain switches slowly (a 0.6 nA timer into an inverter); the other runs pass the
    same instants. The deck now has 1 TOhm from every node to
    ground (at most 1.3 pA, as stb and offset) and its one-piece ramp again; with it both cases ran
    to the end, each voided at the pd entry like the others (G -8.3 mV at ss, -5.0 mV at tt;
    scratch runs of the CI decks, extracted leaves).
51. **offset and stb: no operating point at seeds 15 and 28, and at fs mode 0** (note 45, crossings).
    Every failing case starts from the bias blocks' ready timers at 0 V: the timer node rests at vdd
    (a 0.6 nA PMOS source into 0.3 pF with only a reset switch's leakage against it), and from 0 the
    solver had to flip the ready logic, which moves the whole cell between its power-down and
    sampling states. Setting mismatch to zero in any one group of cells let seed 15 converge, so no
    single device was the cause. A nodeset of both timers at vdd (offset: the IP's and the load's;
    stb: the IP's bias block and the load's) gives the points: seed 15 0.0654 nA and seed 28
    0.0308 nA (scratch, extracted leaves); with the timer held at vdd (.ic) instead, 0.0646 and 0.0308 nA; from a
    transient operating point at 1 ns steps, seed 15 0.0639 nA but with the timer still charging
    (pdi high for the first ~150 us), not used. offset over the 30 seeds: -0.116 to +0.142 nA at
    mean +- 3 sigma (sign-off sim, extracted leaves), limit +-1 nA. stb at fs, 1.2 V, 27 C, mode 0:
    pm 52.3 deg, at full scale 51.9 deg (scratch run of the crossing's deck, extracted leaves).

52. **thd20k -40.6 dBc at sf (1.2 V, 27 C) against -55** (thd20k at the sf crossing, `make crossings`,
    extracted leaves; hd3 -40.9 dBc, gain -0.997). A least-squares fit of the 64 held errors gives
    2.79 nA of a slope x level^2 term and under 0.3 nA of anything else (0.29 nA at tt and ss, note
    42). G's common mode falls with the signal at sf and rises at the locked corners (DC sweeps of
    the cell in its sampling state, the model bench's cm_step deck at DC inputs, scratch, extracted leaves):

    | Corner | G CM less vref_g at 0 nA | at 40 nA a side | G DM at 40 nA a side |
    |---|---|---|---|
    | tt | +2.5 mV | +5.6 mV | 134 mV |
    | ss | +9.2 mV | +18.4 mV | 111 mV |
    | ff | -13.2 mV | +8.0 mV | 140 mV |
    | sf | -10.1 mV | -37.5 mV | 213 mV |

    Cause: CMFB_G senses each G against vref_g with a weak-inversion pair; at a DM of +-100 mV a
    side the pairs are near their limits, so their gain to the common mode falls several times and
    the static error (the fixed loads' share against Gm1's tail at the corner) grows with the
    signal. At sf that error is negative, so G's CM falls; the sinh core, whose current follows
    G's CM (k_cm 12.8 /V, model bench), then needs a larger DM, which compresses the pairs further.
    At the locked corners G's CM rises with the signal instead, at ff although its static error is
    -13 mV; these sweeps do not separate that term further. With 1 nA injected into each G (static error -5.5 mV) the fall at 40 nA halved
    (-17.5 mV; scratch). The model bench at sf gives cm_quad -7.6 uV/nA^2 (tt +1.8), tau_cm 6.5 us
    and a model THD of -48.3 dBc.
    - Attempt 1: move every corner's static error up by ~8 mV while G's level stays: the vbias
      reference's feed XM29 1u/20u (fewer fixed-load nA) and the vref_g feed XM40 1u/16u (vref_g
      ~7 mV lower). DC sweeps (scratch, extracted leaves): G's level at zero input within 1.3 mV of before at tt,
      ss, sf and ff; at sf the CM fall at 40 nA a side went from -27.5 to -3.5 mV and the DM from
      213 to 170 mV. But the other corners' CM rise grew (tt +10.7 mV, ss +14.0 mV at 40 nA), and
      with CMFB_G's lag that costs THD: thd20k -53.6 dBc at ss and -60.7 dBc at ff (sign-off sims,
      extracted leaves; -55.4 and -63.0 before), power 247.4 nW; at tt and sf ngspice stopped
      ('timestep too small' at iref) or wrote a record whose time did not increase. Not kept: a
      shift common to all corners trades ss (+9 mV static error) against sf (-10 mV).
    Not mended: the fixes are a CMFB_G whose sensing stays linear to +-150 mV a side, or one with
    DC gain, each a change of a drawn leaf and of the CM loop's compensation; a larger CMFB_G
    current would cost the power row (247.8 of 250 nW). Listed.

53. **thd20k at the other crossings** (`make crossings`, extracted leaves): met at fs (-57.5 dBc),
    ff 1.08 V 70 C (-57.6), tt 1.08 V 70 C (-59.4), ff with wcs passives (-58.3) and ss with bcs
    passives (-56.8); missed at ss 1.08 V 70 C (-54.7 dBc, hd3 -54.8) and at ff 1.32 V 0 C
    (-51.6 dBc). At ff 1.32 V 0 C the fifth harmonic leads (-53.8 dBc, hd3 -56.1): the held errors
    peak at +-0.65 nA near 60 % of the amplitude, and G's low side comes to 33 mV above vss on the
    peaks, under the ~4 UT (94 mV at 0 C) that Gm1's loads need to stay saturated (the G room of
    note 25, now cold). Listed with sf (note 52).

54. **thd20k -53.3 dBc at ss with the reference at 5.0 nA** (thd20k at ss, sign-off sim of the
    netlist of 83751bc, extracted leaves; -55.4 dBc when the pin took 5.68 nA at ss). The model bench
    at ss puts it in the CM-lag term of note 46: on thd20k's 64-sample record the model gives
    -54.2 dBc, -55.2 dBc from the CM lag alone and -72.6 dBc with cm_quad set to 0 (scratch runs of
    model/abbisa.py on the bench's parameters). cm_quad follows CMFB_G's static error e: each
    weak-inversion sense pair compares one G with vref_g, its gain falls at the ±74 mV a side of full
    scale at ss, and so an error present at zero signal grows with the signal's square. A sweep of the
    vbias feed XM29, which moves e at every corner, shows cm_quad changing sign near e = +1.5 mV and
    steeper below it (stb_cmfb operating points and the model bench's cm_step, mode 0, scratch):

    | XM29 | e at ss | cm_quad at ss | e at tt | e at ff |
    |---|---|---|---|---|
    | 1u/14u (83751bc) | +10.9 mV | +5.17 uV/nA² | +3.6 mV | -12.0 mV |
    | 1u/11u | +5.1 mV | +3.13 uV/nA² | | -17.3 mV |
    | 1u/10u | +2.4 mV | +1.19 uV/nA² | -5.8 mV | -19.7 mV |
    | 1u/9u | -0.8 mV | -3.18 uV/nA² | | -22.5 mV |
    | 1u/7u | -9.8 mV | -7.75 uV/nA² | | -29.8 mV |

    e at ss stays about 7.5 mV above e at tt whatever XM29 is, so no common trim puts both near
    +1.5 mV. Raising Iq helps at both, because a smaller G DM reaches full scale and compresses the
    pairs less. Each attempt below is a sign-off sim on the extracted leaves:
    - Attempt 1, XM29 1u/10u (e +2.4 mV at ss): thd20k -59.9 dBc at ss and -57.2 dBc at ff, but
      -49.5 dBc at tt, where e fell to -5.8 mV; func at ss voided, inn 55 mV above vdd on the
      full-scale step (X- at 0.55 V, where S1's NMOS has lost its overdrive; X DM peak 480 mV against
      392 mV on 83751bc), with ~11 % less Iq in the cell at ss; func at ff 0.90 %, power 210.1 nW.
      With XM40 also at 1u/15u (block Iq 18.8, 18.5 and 20.3 nA) thd20k at ss was -56.1 dBc and power
      207.9 nW. Not kept.
    - Attempt 2, XM29 1u/13u and XM40 1u/10u, chosen from four pairs screened with the model bench:
      e +0.5 mV at tt and +8.1 mV at ss, Iq ~29 % higher (block Iq 27.9, 27.3 and 29.7 nA), full-scale
      G DM 129 mV at ss (147 mV before, gm2 block bench), cm_quad at ss 3.72 uV/nA². Every physical
      row is met (table below), but model_thd reads -12.6 dB at tt (note 55). Kept.
    - Attempt 3, XM29 1u/12u and XM40 1u/10u (e -1.7 mV at tt, +6.2 mV at ss; model_thd +0.5 dB at
      tt): thd20k -59.4 dBc (tt), -58.0 (ss) and -64.0 (ff), power 220.8 nW, but pm_loop 44.6 deg
      at ss, mode 0, against 45.1 deg for attempt 2. Not kept: a missed loop margin weighs more
      than a missed model comparison.

    Attempt 2 on the extracted leaves (sign-off sims of the netlist of 7fa8349; offset from 4 mismatch
    samples):

    | Row | tt | ss | ff |
    |---|---|---|---|
    | func err_pct | 0.069 % | 0.186 % | 0.657 % |
    | x_margin_mv | 223 | 279 | 176 |
    | thd20k | -72.6 dBc | -57.1 dBc | -65.2 dBc |
    | thd200k | | -70.5 dBc | -67.4 dBc |
    | pm_loop, mode 0 / 1 | 52.8 / 57.3 deg | 45.1 / 53.5 deg | 73.6 / 59.8 deg |
    | pm_loop_fs, mode 0 / 1 | 53.6 / 57.5 deg | 43.1 / 53.1 deg | 38.4 / 60.5 deg |
    | pm_cmfb_g, mode 0 / 1 | 56.4 / 47.4 deg | 57.3 / 47.3 deg | 107.9 / 49.2 deg |
    | pm_cmfb_x, mode 0 / 1 | 77.2 / 75.0 deg | 81.4 / 77.9 deg | 78.5 / 74.5 deg |
    | power | 223.1 nW | | |
    | offset, mean ± 3 sigma | -0.045 to +0.065 nA | | |
    | model_thd | -12.6 dB | | |
    | gm2_iq (block bench) | 27.9 nA | 27.3 nA | 29.7 nA |

    pm_loop at ss, mode 0 is 45.1 deg (48.4 on 83751bc), as gm2 rose with Iq; the stretch row
    pm_loop_fs falls to 38.4 deg at ff, mode 0. The bias block draws 16.3 nA besides iref at tt
    (15.7 before, bias block bench). The other block rows of the drawn leaves hold at tt, ss and ff
    (gm1_gm 0.83-1.12 uS, cmfb_x_hold, swcap_charge, and cmfb_g_range on its earlier DM-sum figure; the CM-sensitivity figure of note 57 misses). The recount of Iq and power for CM loops with DC gain is in the
    architecture changes.

59. **thd20k at ss fails under mismatch** (make tolerance on e048389, `doc/tolerance.md`,
    extracted leaves). The three offset samples whose G common mode lies furthest from vref_g at
    tt (seeds 2, 9 and 13: -21.9, +16.4 and -12.7 mV) give -30.1, -34.8 and -34.6 dBc at ss; of
    seeds 1 to 13 only seed 7 meets the row (-63.0 dBc), seed 3 is voided by the node guard (inp
    below vss, G 15 mV above vss) and seeds 4 and 8 stop in ngspice. The errors are the loop's
    whole static error, not the sense pairs' own offset (1.6 mV, architecture changes): the vbias
    reference, its feed and the fixed loads meet CMFB_G's ~150 nS a side. With the error, cm_quad
    and the CM-lag HD3 of note 54 grow, about 1 uV/nA² a millivolt. The nominal cell keeps the
    row at 4.5 nA (-55.13 dBc), 5.5 nA (-58.88 dBc) and at 1718.75 Hz (-56.24 dBc). Not mended
    here: the CM loops with DC gain are the plan's next step. Listed.

60. **No operating point with Gm2's footer on pdib** (thd20k at tt and ff, schematic, core stacks
    of two 0.6u/0.13u: gmin stepping, source stepping and the transient operating point all fail;
    at ss the run stops at 22.6 us). In the operating point of thd20k's deck at tt (scratch) the
    cell converges with the footer's gate on vdd, or with the core's sources on vss, and fails with
    the footer on pdib even with single 0.6u/0.26u core devices, or with cs tied to vss by 1 Ohm.
    So the footer's gate on pdib stops it, not the stacks. The footer, the mirror pull-ups and the
    pdi inverter belong to the power-down state and are not changed here; listed. The design runs
    of notes 61 to 63 use a scratch netlist with the gates of the footer and the pull-ups on vdd,
    the powered state from the first time point.
61. **The core stack: operating point and drain effect** (operating points in a scratch deck of
    stb_cmfb's fixture, sampling state, zero and ±full-scale DC input, schematic).
    - Eight 1.2u/0.13u (as first committed): no operating point at tt, with the footer on vdd too;
      thd20k at ss took ngspice's transient operating point and stopped at 18 us.
    - Four 1.2u/0.13u (replica of 24): found at tt and ff, lost at ss (+full scale, and zero input
      with note 62's first attempt). Three 1.2u/0.13u: lost at ss (-full scale).
    - Two 0.6u/0.13u (and two 1.2u/0.13u): found at tt, ss and ff in both modes. thd20k -51.4 dBc
      at tt (hd3) and -33.5 dBc at ff (scratch netlist of note 60). A DC sweep of the stack (drain
      at 0.3 and 0.8 V, scratch) gives a drain effect of 1.25 against 1.05 for eight devices: the
      held current follows X's step from the sampling to the hold level.
    - Fix: a 0.4u/0.5u device over a 0.4u/0.13u device, drain effect 1.04 and VGS within 4 mV of
      two 0.6u/0.13u. thd20k at tt -66.8 dBc, G's low side 187 mV.
    - Still open: at ss no operating point is found in thd20k's deck with this core, nor with
      single 0.4u/0.63u devices, nor with the sources on vss; only the old 0.15u/8u finds it (scratch
      operating points of the deck at ss). ngspice's transient operating point then starts the
      ready timer empty, and the run stops where the ready chain switches (16.6 us, note 50).
      thd20k, func and thd200k at ss give no figure; listed. The same loss stops stb in mode 1 at
      tt and ff, stb_cmfb in both modes at tt and in mode 1 at ss (no operating point by any
      method), and power at tt ('timestep too small' at iref at 1.175 ms after an operating point
      by source stepping). stb in mode 0 gives pm_loop 64.4 deg (tt) and 92.1 deg (ff), and
      pm_loop_fs 62.9 and 44.3 deg (schematic, scratch netlist of note 60).
62. **CMFB_G's static error with G higher** (operating points as in note 61, mode 0, zero input, two
    0.6u/0.13u): G's CM less vref_g was -12.3 mV at tt, -3.7 mV at ss and -43.4 mV at ff, where the
    core's Iq fell to 13.9 nA and G's low side at full scale to 54 mV. Gm1's fixed loads, trimmed
    when G at ff sat near their triode edge, are saturated now and sink 24.8 of the 32 nA of Gm1's
    half tail at ff, against 22.8 nA at tt.
    - Attempt 1, fixed part three units (the 1u/5u unit removed) and the vref_g feed at 1u/21u:
      +18.1, +24.8 and -2.9 mV at tt, ss and ff, Iq 28.7, 36.4 and 15.9 nA; the spread stays, and
      G's low side at full scale at ff is 105 mV. Not kept.
    - Attempt 2, CMFB_G's tails at one unit each (5 nA, twice the loop gain) and the fixed part two
      units, so the moved part carries about 20 nA: -4.5, -0.2 and -17.1 mV, Iq 33.1, 34.8 and
      25.9 nA, G's low side at full scale at ff 116 mV (DC). Kept for now. CMFB_G draws 10 nA,
      where the plan allows 6 nA (architecture changes), and its margin at ff mode 0 falls to
      33.7 deg (stb_cmfb, schematic, scratch netlist of note 60; pm_cmfb_x 82.2 deg): the moved
      part's larger share raises the loop's crossover toward the vbn pole. Missed; a third
      attempt (the moved ratio back at 4 with a smaller fixed part, or vbn's diode stack shorter)
      was not run.

63. **G's low side 42 mV at ff** (thd20k and func at ff, schematic, the scratch netlist of note 60,
    core of note 61 and CMFB_G of note 62): thd20k -49.4 dBc at ff (hd3), g_room_lo_mv 42.0 in
    thd20k and 43.4 in func, against 118 mV. At tt the same cell gives thd20k -66.8 dBc, func
    +0.077 % and G's low side 186 mV; func at ff -0.287 %, x_margin_mv 191 (tt) and 161 (ff). G's
    CM at ff stays at 169-186 mV over the record (16.8 mV below vref_g at zero input, 34.8 mV at
    full scale: func's CM windows), but G's DM reaches 225 mV on the tone's peaks (scratch rerun of
    thd20k at ff writing G), against 137 mV at full-scale DC input: the stack's slope factor at
    ff 70 C and the tracking at the sampling edges take G's low side into Gm1's loads' triode
    region. Not mended: raising G at ff needs a higher core VGS (a narrower lower device lifts G
    about 26 mV at ff per halving of W, and at ss too) or CMFB_G's error at ff brought to zero
    (it moves every corner with it). Listed with its best figure, 42.0 mV.
64. **Headroom at ss 1.08 V 0 C** (operating points as in note 61, sampling state, schematic, final
    core and CMFB_G). Every PMOS of Gm1 and CMFB_G keeps its VSD above its saturation voltage (PSP
    vdss) at zero input:

    | Device | Mode 0: VSD / vdss | Mode 1: VSD / vdss |
    |---|---|---|
    | Gm1 tail XM1 | 323 / 94 mV | 247 / 110 mV |
    | Gm1 pair XM2, XM3 | 332 / 94 mV | 331 / 104 mV |
    | CMFB_G tails XM1, XM2 | 372 / 95 mV | 231 / 110 mV |
    | CMFB_G reference side XM4, XM6 | 473 / 93 mV | 529 / 95 mV |

    G's CM is 0.426 V in mode 0 and 0.502 V in mode 1 (vref_g 0.426 and 0.500 V), Iq 27.9 nA and
    290 nA. At ±full-scale DC input ngspice finds no operating point at ss with this core (note
    61), and stb_cmfb at ss in mode 1 stops in its operating point the same way, so the full-scale
    VSDs, stb_cmfb and thd200k at ss are not measured; the levers on the sense pairs and the feeds
    were not needed at zero input. With two 0.6u/0.13u devices, CMFB_G's tails at Iu/2 and the old
    fixed loads, full scale in mode 0 gave Gm1's tail 294 mV, its pair 327 mV and CMFB_G's tails
    376 mV (the lower of each pair).

65. **The power-down state built: G parked high, Gm2 cut, G joined** (supply bench, power-down rows at tt,
    ss and ff, both modes, clock on and stopped, schematic leaves with the core of two 0.6u/0.13u a
    device). G's clamps to vss are replaced by one 0.15u/10u NMOS a side from vdd to G on pd, Gm2 has a
    1u/0.13u footer on its common source, 0.15u/1u mirror pull-ups and its own inverter of pdi, and the
    switch leaf a minimum NMOS between gp and gn on pdi. At rest every guarded node lies far inside the
    rails (ranges over the record, clock on and stopped alike within 0.01 nA and 1 mV):

    | Corner | G (V) | X, H, inputs (V) | Supply current, mode 0 / 1 (nA) | With the clamps (nA) |
    |---|---|---|---|---|
    | tt, 1.2 V | 0.959-0.980 | 0.630 | 8.93 / 9.82 | 5.82 / 5.80 |
    | ss, 1.08 V | 0.809-0.836 | 0.412 | 6.32 / 6.60 | 5.08 / 5.08 |
    | ff, 1.32 V | 1.077 | 0.822 | 52.5 / 52.1 | 25.9 / 25.6 |

    The last column is the supply table of d212965 (extracted leaves, clock stopped). G rests one NMOS
    VGS below vdd at the leakage of Gm1's loads, 0.22-0.27 V here: this kit's long narrow NMOS conducts
    1 nA only 0.23 V below its gate with the body effect (0.15u/10u at tt, scratch DC). X needs no
    park: the cut core's stacks are on, so they join X to the common source, which the pulled-up
    mirror gates hold about one stack VGS below G. The rise in current is the leakage of Gm1's loads
    at G's parked level (about 13 nA a side at ff 70 C, as estimated in the plan) and of the X sinks
    through the core; the footer leaks 0.5 nA at ff 70 C. The rows with the clock running, voided at tt
    and ss with the clamps (G nanovolts below vss), now have figures.
66. **startup around power-down: clear at the entry and at rest, but G 1.2 mV from vdd at the exit**
    (startup at tt, mode 1, schematic leaves, bench of a3d2cf5; not voided). Least distance of each
    node from vss and from vdd (mV), the entry being the first 20 us after pd rises and the exit the
    span from pd's fall until 20 us after pdi has fallen (1.232 ms):

    | Span | G from vss / vdd | X from vss / vdd | inputs from vss / vdd |
    |---|---|---|---|
    | pd entry | 377 / 251 | 310 / 449 | 305 / 450 |
    | in power-down | 949 / 222 | 647 / 489 | 647 / 490 |
    | pd exit | 305 / 1.2 | 49 / 365 | 49 / 244 |
    | after the exit (mode flip at 2.2 ms included) | 218 / 756 | 219 / 34 | 102 / 551 |

    At the entry pdi passes vdd/2 0.9 ns after pd, and G first falls 27 mV with the bias gates, then
    passes 10 mV above its level before the entry 2.2 ns after pdi. At the exit G rises to 1.1988 V 8.7 us after pd
    falls: vbp returns first, so Gm1's tail drives both G (joined) up while its loads, on vbias, are
    still off. When the loads return G falls 0.9 V within 3 us, and through CH it takes H, X and the
    joined inputs to 49 mV above vss. Nothing leaves the rails, so the guard passes, but the exit is
    not clear of them. The mend is in the order of return (Gm1's tail after its loads, a change of the
    bias block or of Gm1's tail), not made here. The mode flip from mode 1 to mode 0 takes X to 34 mV
    below vdd (2.2117 ms), a case of its own. The held Iod is within 1 % 120, 70 and 70 us after the
    three events, but the CM errors stay outside +-10 mV in every window (G -5.5 mV and X +31 to +33 mV
    in mode 1, G -15.6 mV and X +23 to +31 mV in mode 0, means over the judged phases), so the row
    prints no figure; with the band at 35 mV, measure.settle gives 120 us (diagnostic only).
67. **startup stopped by ngspice on the new netlists** ('timestep too small', trouble node xref.src or
    sp; scratch copies of the startup deck, schematic leaves). With the bench's own options the run
    stops as the ready chain releases the cell (tt mode 0 at 0.212 ms, core of eight devices a stack)
    or on the supply ramp (tt mode 1 at 6.8 us, core of two); the netlist of 1986798, before the
    power-down devices, already stopped at 2.9 us.
    - Attempt 1, `.option trtol=1` (core of eight): the ramp passed, tt mode 1 stopped at 23.9 us, the
      ready release.
    - Attempt 2, as 1 with 20 fF more on the load's ready timer, so that the cell's and the load's ready
      chains do not switch together (core of eight): tt mode 1 stopped at 23.9 us again, tt mode 0 at
      0.27 ms.
    - Attempt 3, `.option maxord=1 trtol=1` (signoff sims, core of two): tt mode 1 ran to the end in about 30 min
      (note 66), tt mode 0 stopped at 1.47 ms, the first sampling edge after the exit, and ss mode 0
      and ff mode 0 did not finish within the 30 min time-out.
    KLU, Newton limits, tolerances, trapezoidal integration and single circuit changes (no G join, no
    park, a footer always on) each pass some of these events and stop at others; a 5 ns step cap
    passed the ready release at tt but is far too slow for the record. The bench keeps its earlier
    options; with them tt mode 0 on the core of two did not finish within the 30 min time-out either
    (signoff sim, schematic leaves), where the earlier netlist took 397 s. The row stays pending.
68. **The load core relaxes rail to rail on the supply ramp** (scratch transient of the startup deck, tt
    mode 0, 19.5-21.5 us, every node saved). The fixture holds the load core's pd and pdi at 0, so its
    Gm2 and loop run from the first microseconds while its bias is still coming up (vbias 0.06-0.08
    V); its X swings between 0.02 and 1.15 V in DM with a period of about 0.8 us, and its X is the
    cell's output. The cell itself waits for its bias behind pdi. Taking the load core's pdi from its
    own bias (pdil), as the cell's assembly does, would give the bench a load that starts as the cell
    does; the fixture is shared by every bench and is not changed here.
69. **Power-down current doubles at ff** (supply bench, note 65): 52.5 nA against 25.9 nA, as the plan
    estimated. The park must carry the leakage of Gm1's loads at G's parked level, 1.1 V at ff 70 C.
    A footer under Gm1's loads on pdib would remove most of it; not built.

79. **The stacked cores not kept; the power-down state built on the 0.15u/8u core** (sign-off run of
    signoff/abbisa.toml on ddf6025, extracted leaves; scratch stb reruns of its decks). No stack of
    notes 60-64 held the locked rows in the cell, so the core, the vref_g replica, CMFB_G and Gm1's
    loads are as before this change, and the power-down devices of notes 65-69 are built on them.
    - The footer and the mirror pull-ups take their gate from a local inverter of pd, not of pdi:
      with pdi the cell's operating point hangs on the bias block's ready timer (note 60), and at
      the pd entry the footer then cuts Gm2 two gate delays before the G park can lift G.
    - pm_loop fell to 43.3 deg at ss, mode 0 (45.1 deg before). Swapping each redrawn leaf back to
      its earlier extraction in a scratch rerun gave 44.0 (gm2), 44.2 (gm1) and 43.5 deg (swcap):
      the parks, the footer and the longer Gm2 rows each cost under 1 deg. Fix: Rz 2u/4u (about
      1.7 MOhm), the vbr replica's own width. stb then gives pm_loop 51.1-66.1 deg over tt, ss and
      ff in both modes (sign-off sims on the redrawn swcap); the stretch row pm_loop_fs falls to
      29.2 deg at ff, mode 0 (37.2 deg with 2.5u), as note 39 found for a higher Rz.
    - startup stopped at the ready release ('timestep too small' at the reference's node) at tt and
      ff in mode 0 with the step capped at 200 ns (the sign-off run above); a 100 ns cap still
      stopped at tt, a 50 ns cap passed it at tt and ff (scratch runs to 0.3 ms). The bench now caps
      the step at 50 ns in mode 0; the mode 1 runs, which passed with 200 ns, keep it, so that CI
      stays within 30 minutes (30 min 15 s with 50 ns in both modes, CI run of 69bd8da). All six runs (tt, ss, ff, both modes) then reach the end with no guarded
      node outside the rails; at tt settle_us is 220 us (mode 0) and 120 us (mode 1), at ss and ff
      the CM errors stay outside +-10 mV (sign-off sims of 430efed, extracted leaves). The least
      distances (doc/plot_powerdown.py on those records): in power-down G rests 223-260 mV below
      vdd and X at least 389 mV from either rail; at the pd exit G comes within 13 mV (tt, mode 1)
      and 3.4 mV (ss, mode 0) of vdd as Gm1's tail returns before its loads (note 66), and X
      within 107 mV of vss (ss).
    - offset now gives a figure at all 30 samples (0.131 nA at mean + 3 sigma): samples 10 and 15,
      which stopped at the reference's node before (note 58), converge.

80. **thd20k at sf and at ff 1.32 V 0 C got worse** (make crossings on 1b86e99, extracted leaves;
    doc/crossings.md): -37.0 dBc at sf and -47.9 dBc at ff 1.32 V 0 C, against -40.6 and -51.6 dBc
    on 24dd778, before the 5.0 nA reference, the recentred bias of note 54, the power-down devices
    and Rz 2u/4u. The recentring moved CMFB_G's static error about 2.5 mV lower at every corner,
    which deepens sf's fall of G's common mode at full scale (note 52), and left G's low side at
    ff under 4 UT (g-room). ss 1.08 V 70 C is now met (-56.5 dBc, -54.7 before). pm_loop holds at
    every crossing (50.2-71.4 deg). Not mended here: both misses wait for the CM loops with DC gain
    and linear sensing.

81. **thd20k -48.4 dBc at ff 1.08 V 0 C** (limit -55; thd20k at the new crossing ff_1v08_0c, signoff sim
    of crossings/crossings.toml on bd87caf, extracted leaves: -48.388 dBc, hd3 -55.7 dBc, G's low
    side 29.3 mV; the first such run took longer than signoff's 30 minutes beside six other runs, and
    the crossing's thd20k now has `minutes = 60`). Operating points of thd20k's
    deck in the sampling state with DC inputs (scratch, extracted leaves) show the mechanism of sf
    (note 52), not a G level alone: at ff 1.08 V 0 C G's common mode sits 16.6 mV below vref_g at zero
    input and falls to 25.9 mV below it at 40 nA a side, where G's low side comes to 47 mV; at ff
    1.32 V 70 C it sits 18.6 mV below and rises to 3.1 mV above. CMFB_G's static error e followed the
    PMOS corner (fast PMOS: -13.6 to -18.6 mV, slow PMOS: +6.4 to +8.5 mV), and the device currents
    (the same operating points on the schematic leaves) placed it in Gm1's tail: three 5u fingers on
    the 1u/4u vbp unit gave 11.2 to 13.4 units over the corners (55.6 nA at ff 1.08 V 0 C, 66.0 nA at
    ss), while the fixed loads held their ratio to the vbias reference within 5 % and CMFB_G's tails
    theirs to the unit within 1 %.
    - Attempt 1, more Iq (vref_g feed XM40 1u/8u instead of 1u/10u, G higher and its swing smaller):
      thd20k -45.9 dBc at ff 1.08 V 0 C, hd3 -48.3 dBc, G's low side 33.5 mV (scratch run of the
      crossing's deck, extracted leaves). Not kept.
    - Attempt 2, core and vref_g replica 0.15u/12u (G about 12 mV higher at the same Iq): -46.1 dBc,
      hd3 -62.9 dBc, G's low side 26.0 mV (as attempt 1). Not kept.
    - Attempt 3, kept: Gm1's tail in fingers of the vbp unit's own width (1u/4u). Thirteen fingers
      (65 nA) first, edited into the extracted netlist: e at zero input came to -1.1 to +8.1 mV over
      the corners of the table below, and thd20k (scratch runs of the crossing's deck) to -61.2 dBc at
      ff 1.08 V 0 C (G's low side 88.4 mV), -60.9 dBc at ss (-57.2 before) and -75.4 dBc at sf (-37.0
      before). Drawn, it left pm_loop at 40.5 deg at ff, mode 0 (stb, sign-off sim; crossover
      0.82 MHz): G's CM at ff rose 17.5 mV toward vref_g and the core's current about 1.6 times, and
      the loop gain flattens at gm2*Rz above the Rz-CH zero (note 20). Reruns of the stb decks with
      the bias edited (scratch): the vref_g feed XM40 1u/12u instead of 1u/10u gave 49.0, 52.4 and
      59.8 deg at ff, ss and tt in mode 0 (1u/11u: 44.8 deg at ff); the vbias feed XM29 1u/11u
      instead gave 52.5 deg at ff but 49.1 deg at ss and would take sf's e negative again. With
      thirteen fingers func at ss was voided, inn 20 mV above vdd on the full-scale step (with XM40
      1u/10u and 1u/12u alike; the tail gives 64 nA at ss, 66 nA before), the case of note 19.
    - Built: fifteen fingers (75 nA, the plan's 15 units), one more fixed-load unit a side (XM4 and
      XM5 four units each, 4.75 units with the trim), which keeps e where thirteen fingers put it,
      and XM40 1u/12u. The tail gives 15.0 to 15.1 units at every corner of the table (schematic
      operating points). Scratch reruns on the extracted netlist: func at ss keeps inn 191 mV below
      vdd (x_margin 291 mV); stb gives 49.9, 58.3 and 65.6 deg at ff, ss and tt in mode 0 and 69.0,
      62.2 and 66.2 deg in mode 1. e and G's low side (operating points of thd20k's deck, sampling
      state, DC inputs, extracted leaves; before is bd87caf):

    | Corner | e at 0, before / built | e at 40 nA a side, before / built | G's low side at 40 nA, before / built |
    |---|---|---|---|
    | tt | -0.8 / +3.5 mV | -1.8 / +7.8 mV | 138.7 / 140.5 mV |
    | ss | +6.4 / +1.6 mV | +13.0 / +4.4 mV | 259.3 / 230.5 mV |
    | ff | -18.6 / -0.5 mV | +3.1 / +21.3 mV | 40.2 / 54.9 mV |
    | ff 1.08 V 0 C | -16.6 / +6.2 mV | -25.9 / +13.0 mV | 47.3 / 104.9 mV |
    | ff 1.32 V 0 C | -16.5 / +6.4 mV | -26.4 / +13.0 mV | 48.4 / 106.6 mV |
    | sf | -13.6 / -1.4 mV | -48.9 / -3.8 mV | 84.3 / 155.3 mV |
    | fs | +8.5 / +8.1 mV | +15.4 / +16.1 mV | 132.3 / 119.1 mV |

      Gm1 is redrawn with the tail in two rows of 1u units that face their gates across the vbp
      track, and a fourth fixed unit in each fixed row (2307 um2, 1401 before), clean in DRC and LVS.
    - Results on the built netlist (extracted leaves): thd20k is met at all nine crossings, -56.3 dBc
      at worst (fs; -58.9 before), -58.2 dBc at ff 1.08 V 0 C, -62.0 at ff 1.32 V 0 C, -63.9 at sf
      and -58.0 at tt 1.08 V 70 C (-67.1 before) (make crossings on 6850e1f). At the locked corners
      thd20k reads -59.9 dBc at tt (-71.3 before), -58.7 at ss (-57.2) and -73.0 at ff (-65.9), with
      G's low side 111.5, 197.9 and 39.4 mV over the records; pm_loop 49.7-68.1 deg, pm_cmfb_g
      50.7-103.6 deg, power 235.2 nW at tt, func within -0.47 % at every corner, droop 0.197 nA at
      ff, and model_thd +1.9 dB at tt (met; -20.9 dB before), so the planted model fault is caught
      again (CI run on a fresh clone of c30e205). Missed and listed: hold_settle 9.9-14.0 us
      (8.35-10.9 before) and the stretch row pm_loop_fs, 19.9 deg at ff mode 0 (29.2 before), where
      G's CM, and gm2 with it, now stands higher at ff. thd20k now runs about 51 minutes at each
      corner beside the other benches (1238 s before), so the sign-off gives it 90 minutes.

## CI time

The extracted leaves made each transient about 1.45 times slower (droop at ff: 97 s against 67 s
on the schematic). Three benches that average or settle over many clock periods now cap the step
at 200 ns instead of at TSTEP; thd20k, thd200k, func and droop keep 20 ns. Each was compared once
with the 20 ns run on the same netlist (sign-off sim, extracted leaves):

| Bench | Figure, 20 ns | Figure, 200 ns cap | Time, 20 ns | Time, 200 ns cap |
|---|---|---|---|---|
| power (tt) | 243.876 nW | 243.881 nW | 659 s | 244 s |
| offset (tt, seeds 1 and 2) | -0.00603, -0.00391 nA | -0.00605, -0.00397 nA | 130 s | 52 s |
| startup (tt, mode 0) | CM errors and Iod within 2 uV and 0.001 nA over the record | | 644 s | 397 s |

The whole CI run on a fresh clone then took 20 min 53 s on 8 cores; its longest run is thd20k
(1141 s), and the README lists each bench's longest run.

The model bench added three runs and its planted fault one more. Its transistor record (thd20k's
deck on 20 periods) took 346 s of the bench's 351 s at tt; the block decks take under a minute.
The record now runs at tt only, where the row model_thd is judged; at ss and ff the bench gives
the model's figures (sndr_model, dr_model) from the block decks alone, in 46 s at ss (sign-off
sim). A sign-off run on a fresh clone with the record at every corner took 36 min, with another
two-thread job beside it for 21 of them; with the record at tt only, CI took 31 min 49 s, as the
sign-off starts the model's runs last (after offset) and its planted fault reruns the record
alone. With the 100 ns cap below, the CI run on a fresh clone took 24 min 44 s (4cc3529) and
25 min 58 s (6226a0f) and 26 min 44 s (0c53b85), the same circuits and benches. The record's step is now capped at 100 ns instead of 20 ns, compared once at tt on the
same netlist (scratch runs of the bench's record deck, extracted leaves):

| Step cap | Transistor THD, 16 samples (dBc) | HD3 (dBc) | Time |
|---|---|---|---|
| 20 ns | -64.092 | -64.154 | 346 s (model bench at tt) |
| 50 ns | -64.098 | -64.161 | 175 s, beside the 100 ns run |
| 100 ns | -64.087 | -64.149 | 130 s, beside the 50 ns run |

The CI run on a fresh clone took 24 min 11 s on ddf851b (one startup run stopped early, note 50)
and 23 min 29 s on 67f80b1, where every offset sample and every startup run went to its end
(notes 50 and 51); the longest runs are still thd20k's (README).

## Layout

34. **Gm2: LVS found vs shorted to mode.** The mode switch XM18 was drawn gate down, and its drain
    drop passed over the gate's own Via1 (0.3 um off the contact). The clamp and the mode switch
    are now drawn gates up (signoff extract on core.toml).
35. **DRC on the narrow devices** (Gm2, signoff run on core.toml): M1.b on every 0.15 um device
    (the generator's gate-contact Metal1 came within 0.13 um of the source and drain pads; fixed
    with `gate_to_polycont 0.35`), M1.d where a 0.15 um device's contact Metal1 is dropped to
    Metal2 (0.063 um2, lengthened away from the gate), and M2.b where a drop at the contact's x
    passes the gate's Metal2 strip at 0.20 um (drops moved 20 nm outwards).
36. **Gm2 diode nodes unequal in the first floorplan**: extracted, ap was 4.0 fF and an 9.2 fF, the
    an track three times longer and between the X tracks. Side n of the core is now a shifted copy
    of side p, the mirrors are centred over the core's axis, and the tracks run xp, ap, an, xn:
    ap 4.6 fF, an 4.3 fF, xp 12.1 fF, xn 10.8 fF (signoff extract).
70. **Gm2: dummy stacks unmatched in LVS** (signoff extract on core.toml). The first redraw put a
    whole stack at each end of the core row, its ends and gates on vss. Each dummy left seven
    floating nodes between its gates, so its eight devices are not shorted and LVS does not drop
    them (16 devices more in the layout). The dummies are now single 1.2u/0.13u gates beside the
    outer stacks, drawn without a Via1 on the gate, whose Metal2 pad alone is under M2.d. The core row's rings are sized for its widest device (stack, footer or
    inverter), because a stack narrower than the 1 um footer broke Cnt.b and M1.b where the
    rings met (a trial at W = 0.6 um, drc on core.toml).
71. **Gm2: cs shorted to pdib** (signoff extract). The footer's gate and drain both dropped into
    the channel under the core, and on a 0.13 um device the gate's Metal2 runs 0.28 um from the
    drain's, across the drain's Via2 pad. The stacks' common source now leaves upwards with the
    drains, and the footer's and the inverter's gates alone use the lower channel.
72. **Gm2: M2.b, M3.b and V2.b in the channel under the PMOS row** (drc on core.toml). The
    stacks made the core row 22 um long instead of 60, and three core drops crossed mirror drops
    within 0.3 um. XM5 and XM6 (and XM7, XM8 in mirror image) are turned so that their drains face
    away from the stacks' drains, and drops of one net closer than 0.6 um land on one Metal2 pad
    with a single Via2.
73. **Gm2: M2.b at the pull-ups** (drc on core.toml). Gate and drain of the 0.15u/0.13u pull-ups
    drop into one channel, 0.3 um apart. Their gates are drawn without the generator's Via1 and
    moved on Metal1 0.25 um towards the source and 0.1 um off the device, onto a Via1 of their own.
    Extracted wiring (signoff extract, summed over neighbours): ap 4.8 fF, an 4.9 fF, xp 11.4 fF,
    xn 9.3 fF, cs 4.8 fF.
74. **Gm1: vdd shorted to t at the first G park drawing** (drc and lvs on core.toml). The
    parks' vdd spine, 0.7 um left of the vbn spine, ran through a tail drop and had no Via2 onto
    its own track, and its rail via sat 0.1 um from the rail's first via (V2.b). The spine now
    runs left of every row and lands on the rail's first via.
75. **Gm2: M2.b at the pdi inverter's drain** (drc on core.toml). With stacks of two 0.6u/0.13u
    the core row is 13.5 um long instead of 22, and its last unit, the inverter's NMOS, came under
    XM8. Its drain drops to the pdib track, above the xn track, and passed XM8's Via2 pad on xn
    0.07 um away. The inverter's drain is now moved clear on the same Metal2 jog as the stack
    drains (0.5 um from any PMOS drop into a lower track). Extracted wiring (core.toml run, summed
    over neighbours): ap 4.6 fF, an 4.7 fF, xp 10.8 fF, xn 9.9 fF, cs 3.6 fF; 54.0 fF in all.
76. **Gm2: Iq of 54.5-74.5 nA on the drawn leaf** (spec on core.toml, gm2_iq 66.1, 54.5 and
    74.5 nA at tt, ss and ff). The vref_g replica in abbisa_bias at this commit is still six stacks
    of eight 1.2u/0.13u, which sets G far above what stacks of two 0.6u/0.13u need for the same
    current. With the replica of 12 such devices (bias netlist of 965ea7b, a scratch copy, spec
    only) the row reads 38.1, 36.0 and 39.3 nA, still above the 27.3-29.7 nA of its pending row.
    The replica must follow the core's size in the same netlist set; the row stays open.
77. **Gm2: M1.d at the core stacks' sources and drains** (drc on core.toml). At W = 0.4 um the
    generator's Metal1 over a stack's source or drain contact is under the 0.09 um2 minimum area
    (eight places, one at each end of the four stacks). The pad that lengthens this Metal1 away
    from the gate contact, until now drawn on 0.15 um devices only, is now drawn on every device
    narrower than 0.5 um.
78. **Gm1: M2.b and M3.b at the gn track under the pair** (drc on core.toml). Without the 1u/5u
    trim units (XM12 or XM13 and a dummy at each fixed row's end) the load rows are 2 um shorter,
    so the pair, placed from the G spines at the rows' right end, moved left with them. XM3a's
    drain then dropped onto the gn track 0.58 um from XM5b's, and the notch between their via
    pads was 0.20 um on Metal2 and Metal3. Drops of one track closer than 0.6 um now have their
    pads joined on both metals.

## Model

The model (`model/abbisa.py`) follows the loop and error terms of "A 24nW, 0.65-V, 74-dB SNDR,
83-dB DR, class-AB current-mode sample and hold circuit" (section III); its parameters are fitted
from block decks run by the model bench at each corner (`model/bench.py`).

46. **The first model missed the transistors' THD by 14 dB at tt**: with the sinh transfer, the
    tracking through CH and the charge and offset residue only, it gave -78.0 dBc at 40 nA, the
    transistors -64.1 dBc on the same 16-sample record (the parameters of the model bench at tt,
    extracted leaves, with the common-mode term left out). Cause: G's common mode rises with the
    square of the signal (Gm2's sinh pair draws more total current at the peaks) and CMFB_G
    follows it with a lag; when S2 opens, the CM settles to its level and scales the held
    current, an HD3 that the reference cell's analysis has no term for (note 42 found the same
    slope x level^2 term in the held errors). Fix: a common-mode term with its sensitivity
    (k_cm, from a Gm2 deck at shifted G CM), its rise with the signal (cm_quad) and CMFB_G's lag
    (tau_cm, from a CM step deck). Model less transistors: +1.10 dB at tt (model bench, sign-off
    run on a fresh clone, extracted leaves); -2.01, -0.04, +1.10 and +1.44 dB at 10, 20, 40 and
    60 nA (`doc/model_sweep.md`, make sweep).
47. **SNDR 42.1-42.7 dB against the stretch row's 66 dB** (model bench at tt, ss, ff; noise a
    .noise estimate of the sampling state with kT/CH). The spectrum of Vgp - Vgn is about
    480 nV/sqrt(Hz) from 10 kHz to 1 MHz and falls above the loop's bandwidth (time constant
    296 ns at tt, mode 0); it integrates to 780 uV rms, against 170 uV for kT/CH. Through Gm2's
    0.26 uS that is 0.42 nA rms of held current. The white part is the current noise of Gm2's
    core and mirrors referred to G; the loop is about ten times faster in mode 0 than 20 kS/s
    needs, because the 200 kS/s mode shares Gm1's ratios and CH. Not changed: a mode-0 loop
    slowed by 10 (Gm1's tail or a larger CH switched in by mode) would gain about 10 dB if the
    density at G stayed, short of the 24 dB needed, and CH enters the tracking error that THD, the binding row, rests on.

55. **model_thd -12.6 dB at tt after note 54** (model bench at tt, sign-off sim, extracted leaves):
    on the bench's 16-sample record the transistors give -74.5 dBc (hd3 -76.8 dBc) and the model
    -87.1 dBc. With CMFB_G's static error near zero at tt (+0.5 mV), cm_quad is -0.47 uV/nA², and
    the model's CM-lag term (-75.2 dBc alone) and its tracking term (-77.9 dBc alone, thd20k's
    record) have opposite signs and cancel to -85 dBc. The transistors do not cancel: about 0.01 nA
    of harmonic in the held differential current separates the two. The cm_step deck at tt (83751bc) shows
    why one lag is too simple: G's CM first dips (to -0.7 of its final step at 0.5 us) and then rises
    over ~5 us. With the error at -1.7 mV (attempt 3 of note 54) the CM term leads and the model
    is within 0.5 dB, but pm_loop misses. Not mended: the model needs the CM response's two parts;
    listed.
