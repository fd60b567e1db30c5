# Abbisa — changes to the architecture's plan

The plan of record (architecture, section 2) as built, where the circuit departs from it, and why.
Each change was made on a simulation named in `docs/design-notes.md`.

| Item | Plan | Built | Why |
|---|---|---|---|
| `abbisa_gm1` ports | vdd vss hp hn gp gn vbp vbn | vdd vss hp hn gp gn vbp **vbias** vbn **pd** | Each load is a fixed part on vbias plus a part that CMFB_G moves (CMFB_G's phase margin, note 2); pd clamps G to vss in power-down, so no Gm2 gate floats (R5). |
| `abbisa_cmfb_x` ports | ... vref_x vbp vbx phi1e | ... vref_x vbp vbx **phi2** | vbx sits about \|Vgs,p\| below vdd, where an NMOS switch is off: the hold switch is a PMOS, on while phi2 is low (sampling and the non-overlap gaps), off in hold (note 6). |
| `abbisa_swcap` ports | ... phi1 phi1e phi2 vbr | ... phi1 phi1e phi2 vbr **pd** | In power-down the cell rests in its sampling state (phi1, phi1e on); an NMOS on pd beside S4 joins inp to inn, so an input current still circulates (design note 22). |
| `abbisa_core` ports | ... vbn vbn2 vbx vbx2 | ... vbn vbn2 vbx vbx2 **pd** | Carries pd to Gm1 and the switches. In abbisa_core, vbn and vbx are the CMFB outputs (driving side), vbn2 and vbx2 the driven side; gp, gn are Gm1's outputs, gp2, gn2 Gm2's inputs. |
| Gm1 tail | ~60 nA | 75 nA (15 units) | A full-scale step (net 80 nA into X at the start of sampling) drove X within 55 mV of vdd at ss with 60 nA (func, ss); 75 nA keeps X's DM peak near 0.2 V (scratch run of func at ss). |
| Rz | ~(1 + (C_X + C_G)/CH)/gm1 | ~1/gm1 (0.8 MOhm in mode 0) | Above the Rz-CH zero the loop gain flattens at about gm2*Rz; at 1.5/gm1 that stayed above 1 at full scale and the loop crossed at its high poles (stb: 39 deg at tt, +-full scale). |
| vref_g | equal in both modes | follows the mode | vref_g sets Gm2's Iq through the G common mode; Iq is x10 in mode 1 like every other current. |
| Gm2 Iq | 15-20 nA | ~19 nA (core 9.5 nA at tt) | Raises G at ff 70 C enough for CMFB_G's loop gain, and lowers x to ~2.1 (THD at ss); power stays under 250 nW (power bench). |
| Gm2 core | (not sized) | 0.15u/8u, mirrors 0.5u/1u | Weak inversion up to the peaks at the G levels Gm1's loads allow (design notes 7, 8b, 8c). |
