Abbisa design review table
==========================

One row per finding of the design reviews: the review of the plan (F1-F10), its second review
(two cases), the review of the changes for the corners and the drawn core (C1-C8), and the
second reading of the revised changes (D1-D6). "Sign-off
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
     - Gm1 tail 75 nA; the project row x_step_margin holds X 100 mV from either rail.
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
       falls 37 mV at full scale and thd20k reads -40.6 dBc (design note 52).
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

