# Abbisa — changes to the architecture's plan

The plan of record (architecture, section 2) as built, where the circuit departs from it, and why.
Each change was made on a simulation named in `doc/design-notes.md`.

| Item | Plan | Built | Why |
|---|---|---|---|
| `abbisa_gm1` ports | vdd vss hp hn gp gn vbp vbn | vdd vss hp hn gp gn vbp **vbias** vbn **pd** | Each load is a fixed part on vbias plus a part that CMFB_G moves (CMFB_G's phase margin, note 2); pd parks G one NMOS VGS below vdd in power-down, so no Gm2 gate floats (R5) and G rests inside the rails. |
| `abbisa_gm2` ports | vdd vss gp gn xp xn vbx vbias | ... vbx vbias **pd** | In power-down a footer cuts the core from vss and the mirror gates are pulled to vdd, so the core draws nothing whatever G's level (the power-down state below). |
| `abbisa_cmfb_x` ports | ... vref_x vbp vbx phi1e | ... vref_x vbp vbx **phi2** | vbx sits about \|Vgs,p\| below vdd, where an NMOS switch is off: the hold switch is a PMOS, on while phi2 is low (sampling and the non-overlap gaps), off in hold (note 6). |
| `abbisa_swcap` ports | ... phi1 phi1e phi2 vbr | ... phi1 phi1e phi2 vbr **pd** | In power-down the cell rests in its sampling state (phi1, phi1e on); an NMOS on pd beside S4 joins inp to inn, so an input current still circulates (design note 22). |
| `abbisa_core` ports | ... vbn vbn2 vbx vbx2 | ... vbn vbn2 vbx vbx2 **pd** | Carries pd to Gm1 and the switches. In abbisa_core, vbn and vbx are the CMFB outputs (driving side), vbn2 and vbx2 the driven side; gp, gn are Gm1's outputs, gp2, gn2 Gm2's inputs. |
| Gm1 tail | ~60 nA | 75 nA (15 fingers of the 1u/4u vbp unit) | A full-scale step (net 80 nA into X at the start of sampling) drove X within 55 mV of vdd at ss with 60 nA (func, ss). The tail was first drawn as three 5u fingers, which gave 11.2-13.4 units over the corners (55.6-66.0 nA); that spread set CMFB_G's static error and with it THD at ff 1.08 V 0 C and sf. Fingers of the unit's own width give 15.0-15.1 units, with 4.75 fixed-load units a side (design note 81). |
| Rz | ~(1 + (C_X + C_G)/CH)/gm1 | 2.5u/4u, ~1.4 MOhm in mode 0 | First ~1/gm1 (5u/4u, 0.7 MOhm): above the Rz-CH zero the loop gain flattens at about gm2*Rz, and at 1.5/gm1 the first Gm2 crossed at its high poles at full scale (stb: 39 deg at tt). On the extracted leaves 0.7 MOhm left a right-half-plane zero near 0.7 MHz at zero input (41 deg at ss); 1.4 MOhm gives 56-77 deg (design note 31). |
| vref_g | equal in both modes | follows the mode | vref_g sets Gm2's Iq through the G common mode; Iq is x10 in mode 1 like every other current. |
| Gm2 Iq | 15-20 nA | 22.9-25.3 nA over tt, ss, ff (gm2 block bench; vref_g feed 1u/12u, design note 81) | A smaller G DM at full scale compresses CMFB_G's sense pairs less, and that compression with CMFB_G's lag sets THD at ss; the step of func at ss also asks about 25 nA in the cell. Power 235.2 nW at tt with Gm1's tail in unit fingers (the recount below, design notes 54 and 81). |
| Gm2 core | (not sized) | 0.15u/8u, mirrors 0.5u/1u | Weak inversion up to the peaks at the G levels Gm1's loads allow (design notes 7, 8b, 8c). |

## Changes for the corners and the drawn core

These changes follow the schematic runs at ff (1.32 V, 70 C) and at the power-down exit, and the
review of the first form of this plan (findings in the review table). Each is made in the circuit.
No limit or bench is changed.

### Room for G at fast and hot

At ff the Gm2 core's VGS at 9.5 nA is 85 mV, and on the low-current side at full scale (about
2 nA) it is about 20 mV (DC sweep of the 0.15u/8u core device). Gm1's NMOS loads sit on G and need
about 4 UT (0.12 V at 70 C) to stay saturated, so the loop loses its gain where the signal is
largest.

- First, the core's common source `vs` was held about 0.14 V above vss by a flipped voltage
  follower in abbisa_gm2 (follower from vref_x at 2.5 nA, NMOS shunt), tied to vss in mode 1.
  It gave G the room, but the follower's loop (crossover ~85 kHz) let `vs` lag the class-AB
  core's signal-dependent total current, and the held I0 moved with that lag: thd20k fell to
  -47 dBc at tt and ss on the extracted leaves (design note 38).
- Built: the follower is removed and the core's sources are on vss, as in the plan. G's room at
  ff now comes from the loads and CMFB_G sized below (unit-width ratios, the fixed part at 3.75
  units, CMFB_G's sense pairs at W/L 2): func at ff is valid with G's minimum 18.9 mV on the
  full-scale step, and thd20k is -56.0 to -70.0 dBc over tt, ss and ff on the extracted leaves
  (scratch runs, design note 38). abbisa_gm2 has the plan's ports again, and abbisa_bias,
  abbisa_core and abbisa lose `vs` and the core's `mode`.

### Common-mode accuracy

CMFB_G's error is the load imbalance divided by its transconductance. Every current ratio of
Gm1's loads and of CMFB_G is made of devices of the unit's width (1u), because narrower fingers
missed the 1u units by up to 17 % across corners. CMFB_G moves about a quarter of each Gm1 load.
The fixed part is sized once for all corners, at the centre of the spread. A CMFB_G with DC gain
(a high-impedance vbn with its own compensation, or a level-shifted, saturated diode) is the next
step if the +-10 mV of the start-up bench is not met.

### Power-down exit

When pd falls, the bias needs about 0.2 ms (startup at tt, schematic, design note 24) (vref_x, which charges its PMOS legs' wells from a
2.5 nA leg current), but the S4 twin opened at once and the next sampling phase sent the input
into an unbiased X. `abbisa_bias` gets an output `pdi`, the core's power-down:

- A PMOS on vbp at about Iu/8 charges a 0.3 pF cap_cmim from 0. One minimum NMOS on pd resets
  it (a series pair left a floating node that stopped the operating point). An inverter of one
  long PMOS and a minimum NMOS senses it. A Schmitt trigger was tried and not kept, because its
  bistable range stopped ngspice's operating point.
- pdi = NOT(NOR(pd, NOT timer)). pd drives the NOR directly, so pdi is high in power-down
  whether or not the bias runs.
- The delay (about 0.4 ms in mode 0 and 40 us in mode 1 by hand from the timer current and cap) follows Iu, as vref_x does, and it also
  runs after the supply ramp, because the cap starts from 0.
- `pdi` drives the clock generator's pd (its input gate, ahead of the non-overlap loop: the cell
  rests in its sampling state) and the S4 twin, so the inputs stay joined until the bias is back.
  Gm1's G clamps and Gm2's follower clamp stay on pd, so the CM loops start with the bias. With
  these clamps on pdi too, no bench's operating point converged. The bias block runs on pd.
  `abbisa_core` gets the port `pdi` for the twin.

### Floorplan of the drawn core

The five leaves are drawn as separate Magic cells by one Tcl script, with the kit's device
generators, each clean in DRC and LVS on its own. The core's assembly stays in SPICE in this step,
and the nets between the leaves carry estimated wire loads sized from this floorplan.

| Cell | Placement and matching |
|---|---|
| `abbisa_swcap` | The centre of the core. CH+ and CH- side by side as mirror images about the cell's axis, Rz+ and Rz- beside them, mirrored too. S1-S4 and the S2 dummies in one row above, mirrored, so that X, H and G carry equal parasitics on both sides. The G join sits on the cell's axis between the Rz pair and the S4 twin, each terminal on Metal3 to its own CH plate. |
| `abbisa_gm1` | Left of swcap, facing H and G. Input pair split into unit fingers in a common-centroid row (ABBA), dummies at the row ends; the NMOS load pairs (fixed and moved) common-centroid in their own rows; the tail beside the pair, fifteen 1u units in two rows that face their gates across the vbp track; the two G parks side by side, mirrored, in a row of their own under the moved loads. |
| `abbisa_gm2` | Right of swcap, facing G and X. The four core devices in one row as ABBA (the two gp devices outside, the two gn devices inside) between dummies, the fixed sinks below them; the PMOS mirrors as mirror images about the core's axis, the CM pair and the fixed sinks as adjacent pairs, each row with end dummies. The footer and the pd inverter's NMOS follow the core row's right-hand dummy, the mirror pull-ups sit between the two diodes. |
| `abbisa_cmfb_g` | Below gm1, on G and vbn. Each sense pair common-centroid, the diode stack beside the vbn port. |
| `abbisa_cmfb_x` | Below gm2, on X and vbx. Each sense pair common-centroid; the vbx hold capacitor and its switch next to the vbx port. |

Every cell has substrate ties within 20 um of every N+ area and tied wells, and every port
labelled on metal. Nets between leaves run on Metal2 and Metal3. Their estimated loads are about
0.1 fF per um of the distances between the cells' ports in this floorplan.

## Gm2's Iq and the power at 5.0 nA

With the reference at 5.0 nA at the pin, every current fell by 14-25 % and thd20k at ss went to
-53.3 dBc, power at tt to 216.4 nW (netlist of 83751bc, extracted leaves). We recounted the Iq
that ss THD needs before the CM loops get DC gain, by hand and with the model bench at ss.

The CM-lag term of design note 46 carries almost all of the distortion. On thd20k's 64-sample
record the model gives -54.2 dBc at ss, -55.2 dBc from the CM lag alone and -72.6 dBc without it
(the tracking through CH). By hand, HD3 = k_cm tau_cm cm_quad A² ω / 2 = 14.0/V × 3.0 us ×
5.2 uV/nA² × (40 nA)² × 9.8e3/s / 2, which is -55.3 dBc. cm_quad is set by CMFB_G's static error:
each weak-inversion sense pair compares one G with vref_g, and at ±74 mV a side (full scale at ss)
its gain falls, so an error of e at zero signal grows with the square of the level. cm_quad
changes sign with e (design note 54), so the lever is the static error, not the tracking term.

| Case at ss | Block Iq (nA) | G CM less vref_g | cm_quad (uV/nA²) | thd20k at ss (dBc) | Power at tt (nW) |
|---|---|---|---|---|---|
| 83751bc at 5.0 nA | 21.2 | +10.9 mV | +5.2 | -53.3 | 216.4 |
| XM29 1u/10u | 21.2 | +2.4 mV | +1.2 | -59.9 | 210.1 |
| XM29 1u/10u, XM40 1u/15u | 18.5 | +3.0 mV | not run | -56.1 | 207.9 |
| XM29 1u/13u, XM40 1u/10u (built until design note 81) | 27.3 | +8.1 mV | +3.7 | -57.1 | 223.1 |
| (a) G's CM at vref_g, CM rise within ±3 mV at full scale | 13 or more | 0 | ±1.9 at most | -57 (model) | ~205 + 12 |
| (b) as (a), sense pairs' offset at -2 sigma (-3.1 mV) | 13.6 or more | -3.1 mV | ±1.9 at most | -57 (model) | ~206 + 12 |

Transistor THD and power are sign-off sims on the extracted leaves; cm_quad and the model THD come
from the model bench at ss on the same netlists. For (a) and (b) the model's figure carries 1 dB
for the model's error at ss (-54.2 dBc against -53.3 dBc on 83751bc), and the power allows 12 nW
for the gain stages that the CM loops with DC gain will add (one stage a loop at Iu, 5 nA in mode
0, at 1.2 V). Power falls about 1 nW a nA of block Iq at tt in these runs.

The built point meets every physical row at tt, ss and ff (design note 54). Its model_thd is
missed at tt, where the model's CM-lag and tracking terms cancel and the transistors' do not
(design note 55).

- The sense pairs' own offset is small: the kit gives 2.2 mV um per sg13_lv_pmos for the
  threshold, so a 2u/1u pair has 2.2 mV and the two pairs' common mode 1.6 mV (1 sigma). The
  7-8 mV of the review is the whole loop's error without DC gain, where the vbias reference, the
  vbias feed against Gm1's tail and the fixed loads dominate through CMFB_G's ~150 nS a side
  (13 mV by hand). Eight mismatch samples of stb_cmfb at tt gave G's CM error from -17.1 to
  +14.5 mV, 9.1 mV 1 sigma. With the present CMFB_G such an error moves cm_quad by about 1 uV/nA²
  a millivolt (-9.8 mV gave -7.8 uV/nA² and a model THD of -43.9 dBc at ss), so THD under mismatch
  is the first check for the tolerance runs.
- THD alone asks no more than about 13 nA once G's CM stays at vref_g. The full-scale step of func
  asks more at ss. With about 22 nA in the cell (XM29 1u/10u; block Iq times exp(k_cm e)) X- rose
  to 0.55 V, S1 lost its overdrive and inn went 55 mV above vdd, which voided the run; with about
  25 nA (83751bc) and 30 nA (built) X kept 276 mV and 279 mV from the rails. With Iq held at
  about 25 nA for the step, the power in case (a) is about 220 + 12 nW. So the 15-20 nA band needs
  S1's drive or the loop's step response mended as well; the gm2_iq row stays listed.
- The levers are, in order: CMFB_G's static error centred (built now, in abbisa_bias), then CM
  loops with DC gain and linear sensing (cm_quad near zero at every corner and under mismatch),
  then a smaller Iq with S1's drive at ss mended. Smaller fixed sinks at X once CMFB_X has gain
  (2 x 5 nA) would pay for the gain stages' 12 nW. A smaller CH only reduces the tracking term,
  which lies near -72 dBc.

## Room on G: the Gm2 core and the power-down state

G is Gm2's gate and Gm1's output. Gm1's NMOS loads (fixed on vbias, moved on vbn) need about
4 UT on G to stay saturated: 94 mV at 0 C, 118 mV at 70 C. The grounded-source 0.15u/8u core
puts G at the core's VGS, and at full scale the low side falls further. At ff 1.32 V 0 C it came
to 33 mV on the peaks, and the fifth harmonic led (design note 53). In power-down G is clamped
onto vss, and every edge or decay that reaches it takes it below vss (design notes 44, 49).

### The core: series stacks of short lv NMOS (tried, not built)

The specification's Gm1 is a weak-inversion PMOS pair, so G and X stay low and the core stays
NMOS; a PMOS core would put G and X near vdd (review T10). Two ways give G room:

- A raised common source. The follower of design note 25 lagged the class-AB core's total current
  (crossover ~85 kHz) and cost 7-13 dB of THD. A lag-free source would have to hold its node
  against a current that grows with |signal|, well above the loop's 0.4-0.9 MHz crossover, and
  its bias would come out of the 250 nW.
- Series stacks of short devices. In this kit the halo raises the threshold of a short lv NMOS
  (design note 10), and a stack of devices with tied gates conducts like one longer device with
  that higher threshold.

A DC sweep of single devices and stacks (scratch, drain at 0.3 V, VGS read at the currents of one
core device at Iq = 28 nA: 14 nA at zero signal, 4.4 and 44 nA on the two sides at full scale;
the drain effect is I(VD = 0.8 V) / I(VD = 0.3 V) at 14 nA):

| Device | ff 70 C: VGS at 4.4 / 14 nA | ff 0 C: 4.4 nA | ss 0 C: 14 / 44 nA | tt: gm/ID at 44 nA (ideal ~30 /V) | Drain effect |
|---|---|---|---|---|---|
| 0.15u/8u (built) | 53 / 111 mV | 115 mV | 306 / 372 mV | 13.6 /V | 1.07 |
| 8 x 1.2u/0.13u | 198 / 248 mV | 275 mV | 445 / 481 mV | 25.8 /V | 1.05 |
| 4 x 1.2u/0.13u | 167 / 216 mV | 249 mV | 421 / 457 mV | 26.6 /V | 1.11 |
| 2 x 0.6u/0.13u | 165 / 214 mV | 247 mV | 427 / 463 mV | 26.4 /V | 1.25 |
| 0.4u/0.5u over 0.4u/0.13u | 157 / 206 mV | 241 mV | 427 / 462 mV | 26.6 /V | 1.04 |

Each stack, with the vref_g replica made of the same devices in series, was run in the cell on
the schematic netlists (design notes 60-64):

| Core | Outcome in the cell |
|---|---|
| 8 x 1.2u/0.13u | no operating point at tt |
| 4 and 3 x 1.2u/0.13u | no operating point at ss |
| 2 x 0.6u/0.13u | thd20k -51.4 dBc at tt: the held current follows X's step through the 25 % drain effect |
| 0.4u/0.5u over 0.4u/0.13u | thd20k -66.8 dBc and G's low side 187 mV at tt; no operating point at ss in thd20k, func, thd200k and stb_cmfb (nor with single 0.4u/0.63u devices); at ff G's low side 42 mV on the tone's peaks and thd20k -49.4 dBc, as CMFB_G's static error (-17 mV there, with its tails doubled) lowers the in-cell Iq |

So the core stays 0.15u/8u. The stacks do lift G at the block bench (G's low side at full scale
154-280 mV at ff against 53 mV), but in the cell G's level at ff follows CMFB_G's static error,
which has no DC gain to hold it, and the higher G at ss leaves the cell without an operating
point in ngspice. Room on G is taken up again with the CM loops with DC gain, which remove that
error; the stack table above is the starting point.

### The power-down state

In power-down every current source is off, and a gate can only be held by a device to a rail or
at a level set by leakage. R5 allows no floating gate and no branch that draws more than leakage.
The guard (inp, inn, X, G within 0..vdd) is kept as it is. So G rests inside the rails, held by a
device that carries only leakage, and Gm2 is cut so that its core draws nothing whatever G's
level:

| Part | Where | Power-down | Powered |
|---|---|---|---|
| footer | abbisa_gm2: one NMOS (1u/0.13u) between the core's common source and vss, gate pdib (a local inverter of pd) | off: the core sinks nothing from X or from its mirrors (0.5 nA off at ff 70 C) | on, under 1 mV at 1 uA, the core's peak in mode 1 |
| mirror pull-ups | abbisa_gm2: one PMOS (0.15u/1u) a side from vdd to the mirror gates, gate pdib | the mirror gates rest at vdd, so no mirror output dumps current into X when Gm2 restarts | off |
| G park | abbisa_gm1: one NMOS (0.15u/10u, about 1 uA) a side from vdd to G, gate pd, replacing the clamp to vss | G rests about one NMOS VGS (with body effect) below vdd, carrying the leakage of Gm1's loads | off, VGS = -G |
| G join | abbisa_swcap: one minimum NMOS between gp and gn, gate pdi (the switch leaf's pd port) | G's DM is held at zero while the bias returns, so that Gm1's offset times its gain cannot take one G to a rail | off, VGS = -G |

The footer follows pd, not pdi, although the plan had pdi. With pdi the cell's operating point
hangs on the bias block's ready timer, and ngspice found none in the THD benches (design note 60).
With pd the footer cuts Gm2 two gate delays after pd rises, before the long G park lifts G.

X is not parked. In power-down the cell rests in its sampling state, so X, H and the inputs are
joined through S1, S2 and the S4 twin. With G parked high the core's devices are on, so they join X
to the common source, which the footer has cut: X, H and the inputs settle between leakages, far
from either rail.

- Entry. pd rises, the footer cuts Gm2 and pdi follows within a few gate delays. The G park,
  slower than the footer, pulls G up, away from vss, while the bias gates fall.
- Exit. pd falls: G's park lets go and the footer turns Gm2 on. While the bias returns (the ready
  timer, about 0.4 ms in mode 0) G's two sides stay joined, and CMFB_G brings G's common mode from
  the park level down to vref_g as Gm1's loads come back. When pdi falls, G's join opens and the
  clock starts.
- The cost is the leakage of Gm1's loads at the parked level (0.7 nA a side at VGS = 0 and
  VDS = 0.7 V at tt, 0.04 nA at ss and 12.5 nA at ff 70 C, scratch DC). The supply table gives the
  power-down current per corner: 9.0 nA at tt, 6.4 nA at ss and 53.0 nA at ff in mode 0 (make supply, extracted leaves), against 5.8, 5.1 and 25.9 nA with the clamps to vss. A footer under Gm1's loads would remove most of the
  rise and is not built.
- Powered, the park and join devices hold their gates at vss with their sources at G, so their
  off current is far below the 0.17 nA of the minimum clamp to vss that they replace.
- Gm1's tail returns before its loads at the exit, so G first rises towards vdd and then falls as
  the loads return, pulling X and the inputs down through CH (startup at tt, mode 1, schematic
  leaves with a stacked core: G 1.2 mV from vdd, X 49 mV from vss, design note 66). The order of
  return is a change of the bias block or of Gm1's tail and is not made.

### Review of the change

One review by reading (the specification and this plan) found, most severe first:

| Finding | Severity | Taken up |
|---|---|---|
| With Gm2 cut and X parked high during the exit, Gm1 runs open-loop: its offset times its gain takes one G to vss, and X's fall couples through CH onto G | high | X is not parked; G's two sides are joined on pdi while the bias returns, and G's park lets go on pd |
| CMFB_G's PMOS sense tails lose headroom at ss 1.08 V 0 C with G higher, worst in mode 1, where vref_g and Iq follow the mode | high | Read at ss 0 C in both modes at zero input with the last stack (design note 64: every PMOS saturated); at full scale ngspice found no operating point, and the stacks were not kept (notes 60-64) |
| The G park acts before the footer at the pd entry | medium | The footer follows pd, so it cuts Gm2 before the long park lifts G |
| Gm2's mirror gates float while it is cut | medium | Mirror pull-ups on pdib, the footer's gate |
| Power-down current about doubles at ff 70 C | medium | Reported per corner in the supply table; a footer under Gm1's loads is not built |
| Replica tracking and the threshold mismatch of short devices | medium | The stacks were not kept; the core and its replica are the long 0.15u/8u devices as before |
| G's room shrinks if Iq is cut later | low | Room on G is listed as open with the figures of the benches; no row is added while the core is unchanged |
| The stack's internal nodes and the footer's drop | low | The footer's size and drop are stated; stb in both modes at tt, ss and ff on the redrawn leaves |
| Omissions: the drawn stacks, mode 1 figures, pd entry during hold | low | gm1, gm2 and swcap are redrawn with the power-down devices; startup as the bench defines it |
