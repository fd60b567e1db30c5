Abbisa design review table
==========================

One row per finding of the design reviews: the review of the plan (F1-F10), its second review
(two cases), the review of the changes for the corners and the drawn core (C1-C8), and the
second reading of the revised changes (D1-D6), the review of the drawn and extracted cell
(T1-T11), the review of the changes for room on G and the power-down state (G1-G9), and the
findings on the crossings and the documents (X1-X2). "Sign-off
run" is ``signoff run signoff/abbisa.toml`` in CI; its figures are in the README's results table.
Every figure names its run and whether it comes from the schematic or the extracted layout.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 8 24 8 26 26 8

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - State
   * - F1 input has nowhere to go in hold
     - S1 opens while the 1 GOhm source keeps pushing 40 nA: the input nodes leave the rails and
       the next phi1 dumps their charge into X.
     - high
     - S4 joins inp to inn in hold, and its pd twin does so in power-down (now on pdi, so also
       until the bias is back).
     - Node guard (``benches/guard.inc``) in func, thd20k, thd200k, power, offset, droop and
       startup; S4 left out in a copy at tt voids func (inp 1.94 V above vdd, schematic, scratch
       run).
     - shown; the planted F1 fault is not a ``[[fault]]`` (a voided run is an error, not a catch)
   * - F2 Miller polarity stated both ways
     - Gm2 inverting: CH gives positive feedback in hold and G rails in about 1 us.
     - high
     - Gm1 inverting per side, Gm2 non-inverting into X; CH is Gm1's Miller capacitor.
     - func at tt: both signs held (sign-off run). ``doc/hold_g.png`` (made by
       ``doc/plot_hold.py`` from the droop record of the CI run, extracted leaves): G+ and G-
       stay flat through the 40 us hold at ff.
     - shown
   * - F3 stability near full scale
     - At 40 nA gm2 exceeds gm1 and the RHP zero gm1/CH falls below the crossover.
     - high
     - Rz about 1/gm1; stb at zero input (pm_loop) and at +-full scale (pm_loop_fs, stretch).
     - stb at every corner, both modes (sign-off run).
     - shown
   * - F4 CM loops fight over X in hold
     - Both CMFB_X integrate against references that differ by mismatch and rail.
     - high
     - CMFB_X drives vbx only while phi2 is low and holds it on a capacitor; vbx moves only the CM
       pair; stb_cmfb reports CMFB_G's worse state.
     - offset (30 mismatch samples with the self-copy load), stb_cmfb (sign-off run).
     - shown
   * - F5 tracking error through CH
     - The current that charges CH flows through X: odd harmonics, -40 dBc at 0.6 pF.
     - high
     - CH 150 fF, x = A/Iq about 2, S2 dummies.
     - thd20k and thd200k at every corner (sign-off run). The model's tracking term
       (``model/abbisa.py``, CH dVg/dt through X) with CH and the loop's settling from block decks;
       model_thd at tt, model less transistors +1.10 dB (model bench, sign-off run on a fresh
       clone, extracted leaves); a factor of 2 in CH is caught by ``tests/test_model.py``.
     - shown
   * - F6 start-up: pd exit, mode 1, dead bias
     - After pd the nodes start from the clamps; a mode change was never run; a dead bias passes
       figures taken against on-chip references.
     - high
     - startup bench in both modes with a supply ramp, a pd exit and a mode flip, settled only
       within +-10 mV of both CM references and 1 % of the held level; pdi holds the core down
       until the bias is back.
     - startup at every corner, both modes (sign-off run). The run with iref removed (startup at
       tt, mode 0, the fixture's Iref and its 1 GOhm || 50 fF left out of the CI run's deck of
       6226a0f, scratch, outside CI, extracted leaves) gave no figure: the node guard voided it
       (inp 2.45 V above vdd, X- and G+ 63 and 37 mV below vss), and measure.settle on its record
       found no settling after the supply ramp (CM errors and held level not within limits).
     - open: the CM errors exceed +-10 mV at ss and ff, and G, clamped to vss in power-down, goes
       below vss at the pd entry, at the pd exit and late in power-down, so the node guard voids
       every run; three attempts (design notes 44 and 49) left G 0.09-22 mV below vss (pending)
   * - F7 noise budget
     - 28 pA rms was given to noise alone, while SNDR includes distortion.
     - medium
     - The stretch row sndr_model is printed, never traded against THD.
     - sndr_model on the model: 42.1-42.7 dB over tt, ss, ff (stretch, missed; model bench,
       sign-off run on a fresh clone, extracted leaves, noise a .noise estimate with kT/CH). The
       sampled noise is the cell's wideband current noise over the loop's bandwidth, which the
       200 kS/s mode sets.
     - open (stretch row pending)
   * - F8 CI time
     - Fixed settle times simulate wasted periods.
     - medium
     - Settling in clock periods; offset at tt only; power over 32 clock periods; startup's
       events 1 ms apart; the model bench's transistor record at tt only, its step capped at
       100 ns (design notes, CI time).
     - The README's table of each bench's longest run (CI run).
     - shown
   * - F9 power sign and count
     - vdd*(i(vdd) + iref) is negative and counts iref twice.
     - medium
     - power = -vdd * mean(i(Vdd)), the IP and iref alone on Vdd.
     - power at tt (sign-off run). The sign and count are shown; the figure, 247.8 nW on the
       extracted leaves, meets the 250 nW row since the vbias reference moved (design note 42).
     - shown
   * - F10 func's worst hides a sign
     - max() of signed errors lets -3 % pass beside +0.2 %.
     - medium
     - ``measure.func`` prints the signed error of largest magnitude.
     - ``tests/test_measure.py``: unequal errors in both orders, garbled records.
     - shown

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 24 8 26 26 8

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - State
   * - 1 full-scale step
     - Gm1 cannot sink a full-scale step and X runs toward a rail (55 mV from vdd at ss with a
       60 nA tail, func, schematic).
     - high
     - Gm1 tail 75 nA, in fingers of the vbp unit's width (as 5u fingers it gave 56-66 nA over the corners); the project row x_step_margin holds X 100 mV from either rail.
     - func at every corner (sign-off run).
     - shown
   * - 2 rows met only on the schematic
     - Locked rows could pass on the schematic though required after extraction.
     - high
     - Every drawn leaf's layout key is in ``signoff/abbisa.toml``, so its rows run on the
       extracted leaf; a row met on the schematic stays pending until it passes that way.
     - sign-off run on the extracted leaves.
     - see the pending list

Review of the changes for the corners and the drawn core
---------------------------------------------------------

The first form of the changed plan (a diode under the Gm2 core) was read, with the
specification only, before the design work; the plan was revised on these findings.

.. list-table::
   :header-rows: 1
   :widths: 8 24 8 26 26 8

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - State
   * - C1 sinh with a moving vs
     - A diode's vs rises about 32 mV with the signal: either G's CM rides on it, or the transfer
       is compressed and G swings 1.5 times more, leaving no margin at ff.
     - high
     - vs from a flipped voltage follower was built instead. It was removed again: the follower
       let vs lag the core's total current and cost 7-13 dB of THD (design note 38). The core's
       sources are on vss, and G's room at ff comes from Gm1's loads and CMFB_G.
     - thd20k at every corner (sign-off run); func at ff (G's minimum on the full-scale step).
     - superseded
   * - C2 the diode lift tracks the NMOS threshold the wrong way
     - 0.12 V at ff, 0.25 V at ss: at ss 1.08 V the Gm1 pair's VSD falls to about 0.08 V at the
       peak.
     - high
     - No lift is built (see C1).
     - func and thd20k at ss (sign-off run).
     - superseded
   * - C3 mode 1 not budgeted
     - At ten times the current the diode's vs rises by at least 88 mV: X - vs fails at ff and the
       Gm1 headroom at ss.
     - high
     - No lift is built (see C1); mode 1 needs none.
     - stb_cmfb and stb in mode 1 at every corner; thd200k (sign-off run).
     - superseded
   * - C4 CM accuracy target unanchored, CM loops not re-shown
     - +-10 mV of G CM is +-25 % of Iq; replica mismatch; the CM loops change with vs.
     - medium
     - Unit-width ratios; the fixed load sized once; both CM loops re-run at every corner and mode
       (stb_cmfb). The +-10 mV is the start-up bench's own criterion and is kept.
     - stb_cmfb at every corner and mode (sign-off run); offset (30 samples).
     - open: G CM error -12.9 to +10.6 mV, X CM -19.4 to +21.7 mV over tt, ss, ff and both modes
       (stb_cmfb operating points, sign-off run on a fresh clone, extracted leaves; within
       +-10 mV at tt; pending)
   * - C5 pdi polarity and power-down drive
     - Two inversions after a rising timer give the wrong sense, and a bias-fed inverter floats in
       power-down.
     - high
     - pdi = NOT(NOR(pd, NOT timer)); pd drives the NOR directly.
     - block bench bias (pd_pdi_v); startup.
     - fixed
   * - C6 pdi delay margin and hysteresis
     - A slow timer ramp can toggle on clock feedthrough; a long supply ramp can outlast the delay.
     - medium
     - The delay follows Iu, and the bench's 10 us supply ramp is far shorter than the 0.4 ms
       delay. The Schmitt trigger first drawn on the timer was bistable in the operating point and
       stopped it at several corners, so a plain inverter with a long PMOS stands there; the
       clock stays stopped by pdi until the timer has crossed, so feedthrough cannot start it early.
       The slow timer also troubled the simulator: ngspice stopped where the ready logic switched
       until startup got 1 TOhm node shunts (design note 50), and two offset samples and stb at
       the fs crossing found no operating point until both timers were preset at vdd by a
       nodeset (design note 51).
     - startup at every corner, both modes; offset over its 30 samples (CI run on a fresh clone
       of 67f80b1); stb at the crossings (``doc/crossings.md``).
     - see startup
   * - C7 the core assembly is not drawn
     - The clock lines' coupling onto G is never extracted.
     - high
     - Not done in this step: the leaves are drawn and extracted one by one, and the nets between
       them keep estimated loads; the drawn assembly is listed.
     - pending row core-assembly
     - pending
   * - C8 CH and Rz mirrored, not common-centroid
     - A gradient across CH gives about 5 pA of offset for a 1 fC residual.
     - low
     - Kept mirrored, as the floorplan asks, because the hand estimate is far below the 1 nA row.
     - offset on the extracted swcap (sign-off run).
     - kept

Second reading of the revised changes
-------------------------------------

The revised plan (the follower-held vs, pdi from the bias block, the floorplan) was read again,
with the specification only, before the leaves were drawn.

.. list-table::
   :header-rows: 1
   :widths: 8 24 8 26 26 8

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - State
   * - D1 follower saturation at ff
     - The vs follower's VDS (its gate y less vs) is small at ff 70 C: 76 mV was measured, near
       the 4 UT that saturation needs, so vs would fall with the core's current.
     - medium
     - The follower is removed (design note 38), so the case no longer exists. Its loop also
       read 37 deg at the fs crossing (crossings table of that netlist).
     - func at ff (sign-off run).
     - superseded
   * - D2 mode-0 headroom at ss 1.08 V
     - With vs lifted, the Gm1 pair and the CMFB_G tails have less VSD at ss 1.08 V on the signal
       peaks.
     - medium
     - The case held: with G lifted to 0.46 V at ss, CMFB_G's PMOS sense pairs left their tails
       in triode. The sense pairs are now W/L 2 (|VGS| ~85 mV lower, design note 37), and the
       lift itself is gone (C1).
     - func and thd20k at ss (sign-off run); crossings at ss 1.08 V 70 C (``doc/crossings.md``).
     - fixed
   * - D3 mode change, timer reset and vs during pdi
     - A mode change while running, a pd pulse that does not fully reset the timer, and vs while
       pdi is high were not in the bench.
     - medium
     - The startup bench flips mode while running (2.2 ms) and pulses pd (1.0-1.2 ms); the timer
       is reset by one NMOS on pd; vs no longer exists (C1).
     - startup at every corner, both modes (sign-off run).
     - see startup
   * - D4 CMFB_G has no DC gain
     - A diode-load CMFB_G leaves a static G CM error of tens of mV over corners and modes.
     - medium
     - Not fixed: three attempts on the ratios are recorded (design note 26); the vbias
       reference at ~1.16 Iu (design note 42) centred the error over the corners (G -12.9 to
       +10.6 mV); a CMFB_G with DC gain is the listed next step. The case held at the sf crossing:
       the static error (-10 mV there) grows with the signal as the sense pairs compress, G's CM
       falls 37 mV at full scale and thd20k reads -40.6 dBc (design note 52), -37.0 dBc after
       the recentring (make crossings on 1b86e99, design note 80). Most of the corner spread came
       from Gm1's tail drawn in 5u fingers; in unit fingers the error lies within -1.4 to +8.1 mV
       over the corners and sf reads -63.9 dBc (make crossings on 6850e1f, design note 81).
     - stb_cmfb operating points; startup's +-10 mV criterion; thd20k at the crossings
       (``doc/crossings.md``).
     - open (pending)
   * - D5 core assembly not drawn or extracted
     - The coupling between leaves (clock lines onto G) is estimated, not extracted.
     - high
     - The leaves are drawn and extracted; the nets between them carry estimated loads sized from
       the floorplan in ``spice/abbisa_core.spice``. The drawn assembly is listed.
     - pending row core-assembly
     - pending
   * - D6 W/L written unclearly
     - Some size comments gave a ratio without its W and L.
     - low
     - The size comments beside each device give W and L as drawn in the netlist.
     - Read in ``xschem/src``; the layout size tables repeat the same W and L.
     - fixed


Review of the drawn and extracted cell
--------------------------------------

One reading of the leaf netlists, the assembly, the benches, the pending list and the design
notes, with the records of a CI run on a fresh clone and scratch runs. T7-T11 come from a
reading of the changed plan. The plan's order takes the circuit findings in turn: the benches
and the recentring first, then room on G (T5, T7, T10), then the CM loops with gain (T4, T11).

.. list-table::
   :header-rows: 1
   :widths: 8 24 8 26 26 8

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - State
   * - T1 the reference pin took 5.7-6.2 nA
     - The fixture hung the reference's 1 GOhm from vdd to the pin, so the pin took 5 nA plus
       (vdd - V(iref))/1 GOhm: every current 14-25 % high, and the ss THD margin and the power
       measured off the specification's conditions. The block decks lost 4-8 % to vss.
     - high
     - One reference model, ``benches/iref.inc``: 5.0 nA from a source with 1 TOhm || 50 fF
       (a cascoded mirror's impedance), used by the fixture, the load and every block and model
       deck; each bench prints ``iref_pin_na`` from a 0 V ammeter at the pin. Every row was
       rerun, and the cell recentred on it (T8).
     - iref_pin_na in every bench's printout (4.997-5.001 nA, sign-off run); ``make tolerance``
       at 4.5 and 5.5 nA into the pin (``doc/tolerance.md``): thd_20k at ss -55.13 and
       -58.88 dBc, power at tt 205.6 and 240.8 nW.
     - fixed
   * - T2 droop read the load's settling
     - droop took Iod at t_h + 1 us and t_h + 26 us; at ff the load was still 12 nA off at 1 us,
       so 11.85 nA was settling, not leakage.
     - high
     - ``measure.droop`` fits a line to Iod over the last 20 us of a 50 us hold; t_s is the first
       time after which Iod stays within 0.04 nA of that line; droop_na is the change of Iod
       over 25 us from t_s. The settling time is its own project row, hold_settle (at most
       5 us, every corner), so that what the old window saw stays in sight.
     - droop at ff (the locked row) and hold_settle at tt, ss and ff (sign-off run).
     - fixed for droop (met at ff); open for hold_settle (6.9-10.9 us in the CI run of e048389: G's CM still moving after the load settles, design note 56; pending)
   * - T3 block benches away from the cell's levels
     - Gm1's bench held G at 0.3 V and CMFB_G's put G's CM at 0.3 V; the cell has G near 0.1 V at
       ff. cmfb_g_range summed two pairs whose changes cancel by symmetry (0.13 %).
     - medium
     - Gm1's bench takes X at the bias block's vref_x and G at vref_g and 45 mV below (gm_us the
       lower); CMFB_G's and CMFB_X's benches are biased by abbisa_bias at the cell's levels;
       cmfb_g_range is now the change of CMFB_G's CM sensitivity at +-90 mV DM a side (limits
       unchanged, +-10 %).
     - gm1_gm and cmfb_g_range in ``signoff/core.toml`` (sign-off run, extracted leaves).
     - fixed (gm1_gm met); cmfb_g_range misses at -70 to -84 % (design note 57; pending)
   * - T4 CM loops without DC gain
     - Diode-loaded CMFB pairs (about 150 nS of CM gain a side) let process and mismatch set
       Gm2's Iq; under mismatch the sense pairs' offsets move Iq by about +-25 %.
     - high
     - Not fixed in this step: the CM loops with DC gain and linear sensing are the next step of
       the plan's order. The CM errors are now printed as evidence: stb_cmfb at zero and full
       scale, func, and offset per mismatch sample.
     - stb_cmfb, func and offset prints (sign-off run); thd_20k at ss at the three samples of
       largest G CM error (``doc/tolerance.md``): -30.1, -34.8 and -34.6 dBc, the case held
       (design note 59).
     - open: the next step of the plan (pending rows cmfb_g_range, startup, tolerance misses)
   * - T5 G rests on the vss rail
     - The grounded-source core leaves G 0.05-0.09 V above vss at ff 70 C, 33 mV on the peaks at
       ff 1.32 V 0 C; in power-down G is clamped onto vss and goes past it.
     - high
     - Power-down: G is parked one NMOS VGS below vdd and Gm2 is cut by a footer (architecture
       changes, "The power-down state"). Powered: four cores of stacked short NMOS were tried and
       none held the rows in the cell (design notes 60-64); the core stays 0.15u/8u and room on G
       waits for the CM loops with DC gain.
     - g_room_lo_mv in func, thd20k and thd200k (sign-off run on ddf6025: 13.0 and 27.5 mV at ff);
       startup at tt; ``make supply``.
     - power-down fixed; room at full scale open (pending g-room)
   * - T6 noise at zero input in the sampling state only
     - The class-AB devices' shot noise at the signal, the hold state and the sampling-to-hold
       correlation are missing; by hand the 66 dB stretch row lies beyond this cell.
     - medium
     - Not done in this step; the stretch rows stay printed and listed.
     - sndr_model and dr_model (model bench, sign-off run).
     - open (stretch rows pending)
   * - T7 no guarded node on a rail, against R5
     - In power-down a gate can only be held by a device to a rail.
     - medium
     - G is held inside the rails by a long NMOS from vdd on pd that carries the leakage of Gm1's
       loads; X, H and the inputs settle between leakages with the core cut. The guard is not
       widened.
     - ``make supply``: every power-down row has a figure at tt, ss and ff, G 223-243 mV below vdd
       and X at least 394 mV from either rail at rest; startup at tt in both modes passes the guard
       (settle_us 220 and 120 us), least distance at the pd exit 13 mV (G from vdd, mode 1) and
       119 mV (X from vss) (sign-off sims, extracted leaves; ``doc/powerdown_startup.png``).
     - fixed; power-down current at ff doubles (G5)
   * - T8 removing CMFB_G's error removes ss Iq
     - The ss THD margin rested partly on CMFB_G's static error (in-cell Iq x 1.4 at ss); at
       5.0 nA thd_20k read -53.3 dBc at ss.
     - high
     - Recounted (architecture changes, "Gm2's Iq and the power at 5.0 nA"): the CM-lag term, set by CMFB_G's static error through its compression at full scale, carries the ss THD, so the lever is that error, then CM loops with gain, then a smaller Iq. Recentred in abbisa_bias only: the vbias feed XM29 1u/13u and the vref_g feed XM40 1u/10u (design note 54, three attempts).
     - thd20k at tt, ss and ff (-72.6, -57.1 and -65.2 dBc), power at tt (223.1 nW) and every other locked row (CI run on a fresh clone of e048389, extracted leaves); the attempts' sign-off sims (design note 54); the 1718.75 Hz tone at ss, -56.2 dBc (``doc/tolerance.md``).
     - fixed for THD and power at nominal; model_thd, its planted fault, gm2_iq and THD under mismatch listed (design notes 54, 55, 59; pending)
   * - T9 droop's window criterion
     - A band against the ideal input lets the static gain error in; one against the cell's own
       later value bounds droop by itself.
     - medium
     - The line fitted over the hold's last 20 us and the 0.04 nA band of T2.
     - ``tests/test_measure.py``: ringing with 0.6 nA per 25 us reads about 0.6 nA and fails
       the row; 0.1 nA per 25 us and twice that are told apart; a record that never settles, a
       truncated one and a dead one fail; the swapped sign reads the same magnitude.
     - fixed
   * - T10 a PMOS sinh core needs an NMOS Gm1
     - With the specification's PMOS Gm1 a PMOS core would put G and X near vdd, where the NMOS
       switches lose their drive at ff.
     - medium
     - The candidate is dropped; the core stays NMOS in the next step.
     - Read in the plan's changes; no run needed.
     - dropped
   * - T11 linear CM sensing to +-150 mV a side
     - Full scale is about +-66 mV a side at 70 C; +-150 mV would halve the sense gm.
     - low
     - The CM sense range is +-90 mV a side, and CMFB_G's block row is taken there.
     - cmfb_g_range at +-90 mV DM a side (``signoff/core.toml``).
     - open with T4 (cmfb_g_range pending)


Review of the changes for room on G and the power-down state
------------------------------------------------------------

The changed plan (a Gm2 core of series stacks of short NMOS with a replica of the same devices,
and a power-down state with Gm2 cut and G held inside the rails) was read once, with the
specification only, before the design work. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 8 24 8 26 26 8

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - State
   * - G1 Gm1 open-loop at the power-down exit
     - With Gm2 cut and X parked high while the bias returns, Gm1's offset times its gain takes
       one G to vss, and X's fall couples through CH onto G.
     - high
     - X is not parked; G's two sides are joined on pdi (a minimum NMOS in the switch leaf) while
       the bias returns, and G's park lets go on pd.
     - startup at tt, mode 1: settle_us 120 us, no guarded node outside the rails (sign-off sim,
       extracted leaves); the supply bench's power-down rows (``make supply``).
     - fixed; the CM band misses at ss and ff (startup pending)
   * - G2 PMOS headroom at ss with G higher
     - A stack that lifts G by 0.1-0.15 V at ss 1.08 V 0 C leaves CMFB_G's sense tails and Gm1's
       tail little VSD, worst in mode 1.
     - high
     - Read with the last stack at zero input: every PMOS saturated (design note 64). At full
       scale ngspice found no operating point at ss with any stack, and the stacks were not kept.
     - Operating points of design note 64 (schematic, scratch).
     - open with room on G (pending g-room)
   * - G3 G park before the footer
     - Driven by pd directly, the park lifts G while the footer, three gate delays later on
       pdi, still lets the core conduct.
     - medium
     - The footer follows a local inverter of pd, and the park is a long 0.15u/10u device.
     - startup's pd entry (sign-off sims, extracted leaves).
     - fixed
   * - G4 Gm2's mirror gates float while cut
     - With the core cut the mirror gates can decay low and dump current into X at restart.
     - medium
     - Mirror pull-ups (0.15u/1u PMOS) on the footer's gate.
     - LVS of abbisa_gm2; startup.
     - fixed
   * - G5 power-down current at ff
     - The parked G puts ~0.9 V across Gm1's loads, which leak ~13 nA a side at ff 70 C.
     - medium
     - Reported per corner in the supply table; a footer under Gm1's loads is not built.
     - ``make supply`` (``doc/supply.md``).
     - accepted, reported
   * - G6 replica tracking and short-device mismatch
     - The stack's 0.25-1.25 um² of gate and the halo's larger threshold mismatch move Iq.
     - medium
     - The stacks were not kept; the core stays 0.15u/8u.
     - Not run.
     - not applicable
   * - G7 G's room shrinks with a smaller Iq
     - At Iq = 13 nA the low side at ff drops to ~140 mV with a stack.
     - low
     - Room on G stays listed with the benches' figures; no row is added while the core is
       unchanged.
     - g_room_lo_mv in func, thd20k and thd200k (sign-off runs).
     - open (pending g-room)
   * - G8 stack dynamics and the footer's drop
     - A stack's internal nodes add a distributed pole; the footer's drop follows the class-AB
       current.
     - low
     - The footer is 1u/0.13u (under 1 mV at 1 uA). With the power-down devices drawn pm_loop fell
       to 43.3 deg at ss mode 0; Rz is now 2u/4u (design note 79).
     - stb at tt, ss and ff in both modes: pm_loop 51.1-66.1 deg (sign-off sims, extracted leaves).
     - fixed
   * - G9 omissions
     - The drawn stacks, mode 1 figures and a pd entry during hold were not in the plan.
     - low
     - gm1, gm2 and swcap are redrawn with the power-down devices, clean in DRC and LVS;
       startup as the bench defines it.
     - ``signoff run signoff/core.toml``.
     - fixed for the drawn leaves

Findings on the crossings and the documents
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 24 8 26 26 8

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - State
   * - X1 THD at ff 1.08 V 0 C
     - -48.4 dBc: Gm1's tail in 5u fingers set CMFB_G's error, and G's CM fell at full scale.
     - high
     - Tail in unit fingers, vref_g feed 1u/12u (design note 81).
     - thd20k at every crossing (``make crossings``).
     - fixed
   * - X2 documents said more than the runs
     - Power-down rows rest on 1 TOhm shunts; mismatch and crossing misses unstated.
     - medium
     - Supply table, datasheet and pending say so.
     - Reading; ``make supply``.
     - fixed
   * - X3 mismatch text named ff as the weak corner
     - At ss a full-scale sample is held about 10 % off, or not held.
     - medium
     - Datasheet and pending say so.
     - Reading.
     - fixed
