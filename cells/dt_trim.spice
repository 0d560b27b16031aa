* dt_trim: 6-bit trim mirror, idrv = I_ref * (38 + code) / 63

* bit steering, leg to the output bus while d is high, else to the dump
* The two switches can both be off for the inverter's delay at a code step. The leg's own drain
* node then takes the leg's charge for that time, and its cascode keeps the gate line still.
.subckt dt_trim_steer d db leg bus dump vdd
XSon bus db leg vdd sg13_lv_pmos w=1u l=0.13u
XSdump dump d leg vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt dt_trim vdd vss pd vbp_vth vbp_ptat vbn_ptat d0 d1 d2 d3 d4 d5 idrv

* power-down inverter
XIpp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=1u
* minimum area: pd tunnels into this gate in power-down
XIpn pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* code inverters, supply opened in power-down
XSc vc pd vdd vdd sg13_lv_pmos w=0.3u l=1u
XI0p d0b d0 vc vdd sg13_lv_pmos w=0.3u l=0.13u
XI0n d0b d0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XI1p d1b d1 vc vdd sg13_lv_pmos w=0.3u l=0.13u
XI1n d1b d1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XI2p d2b d2 vc vdd sg13_lv_pmos w=0.3u l=0.13u
XI2n d2b d2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XI3p d3b d3 vc vdd sg13_lv_pmos w=0.3u l=0.13u
XI3n d3b d3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XI4p d4b d4 vc vdd sg13_lv_pmos w=0.3u l=0.13u
XI4n d4b d4 vss vss sg13_lv_nmos w=0.15u l=0.13u
XI5p d5b d5 vc vdd sg13_lv_pmos w=0.3u l=0.13u
XI5n d5b d5 vss vss sg13_lv_nmos w=0.15u l=0.13u

* threshold current copy, the loop's unit
* XPv, XPs1 and XPs2 are drawn as their references' w=1u l=4u units, in the same orientation, but
* apart from them. Their static mismatch only scales I_ref, which the calibration takes out.
XPv pv vbp_vth vdd vdd sg13_lv_pmos w=1u l=4u
XSv nac pd pv vdd sg13_lv_pmos w=0.5u l=0.5u

* reference diode, cascoded
* l=40u: 100 um^2 for matching, W/L 1/16 keeps 4 UT at fast
XNa na nag vss vss sg13_lv_nmos w=2.5u l=40u
* l=8u: W/L 1/4 keeps the cascode diode near saturation at fast
XNac nac nacg na vss sg13_lv_nmos w=2u l=8u
XLa nag pdb na vss sg13_lv_nmos w=0.15u l=0.13u
XLac nacg pdb nac vss sg13_lv_nmos w=0.15u l=0.13u

* ptat share into the reference diode, I_ptat/2
* two of dt_ptat's PMOS units in series; vbn_ptat, for a subtracted share, is not used
XPs1 ps1 vbp_ptat vdd vdd sg13_lv_pmos w=1u l=4u
XPs2 ps2 vbp_ptat ps1 vdd sg13_lv_pmos w=1u l=4u
XSs na pd ps2 vdd sg13_lv_pmos w=0.5u l=0.5u

* reference sink
XNb nb nag vss vss sg13_lv_nmos w=2.5u l=40u
XNbc nbc nacg nb vss sg13_lv_nmos w=2u l=8u
* The sink is opened in power-down, or the cascodes' gate tunnelling would flow through it. NMOS,
* because vcp sits too low at slow for a PMOS switch; minimum area, gate at pdb.
XSb vcp pdb nbc vss sg13_lv_nmos w=0.15u l=0.13u

* summing diode, 63 units
* w=1.4u l=5.6u a unit: W/L 1/4 as the loop's unit, area for <= 3% current sigma a unit at -10 C
XPd sd vg vdd vdd sg13_lv_pmos w=88.2u l=5.6u ng=63
XLd vg pd sd vdd sg13_lv_pmos w=0.5u l=0.13u
XSd sd pd sc vdd sg13_lv_pmos w=1u l=0.3u
* The summing branch's own cascode, diode-connected at the legs' current density, biases every
* leg cascode. A replica fed through an NMOS copy misses that density at fast.
* w=0.3u l=1.2u a unit: saturated at fast, and little gate-drain tunnelling into the legs
XCd vcp vcp sc vdd sg13_lv_pmos w=18.9u l=1.2u ng=63

* legs: unit mirror and cascode, scaled with the units
* The cascode unit stays at w=0.3u l=1.2u. The unit current and the mirror's V_SG are those of
* the smaller unit, so the leg cascodes keep their headroom at fast, 80 C and slow, 1.08 V.
XPf xf vg vdd vdd sg13_lv_pmos w=53.2u l=5.6u ng=38
XCf bus vcp xf vdd sg13_lv_pmos w=11.4u l=1.2u ng=38
XP0 x0 vg vdd vdd sg13_lv_pmos w=1.4u l=5.6u ng=1
XC0 y0 vcp x0 vdd sg13_lv_pmos w=0.3u l=1.2u ng=1
XP1 x1 vg vdd vdd sg13_lv_pmos w=2.8u l=5.6u ng=2
XC1 y1 vcp x1 vdd sg13_lv_pmos w=0.6u l=1.2u ng=2
XP2 x2 vg vdd vdd sg13_lv_pmos w=5.6u l=5.6u ng=4
XC2 y2 vcp x2 vdd sg13_lv_pmos w=1.2u l=1.2u ng=4
XP3 x3 vg vdd vdd sg13_lv_pmos w=11.2u l=5.6u ng=8
XC3 y3 vcp x3 vdd sg13_lv_pmos w=2.4u l=1.2u ng=8
XP4 x4 vg vdd vdd sg13_lv_pmos w=22.4u l=5.6u ng=16
XC4 y4 vcp x4 vdd sg13_lv_pmos w=4.8u l=1.2u ng=16
XP5 x5 vg vdd vdd sg13_lv_pmos w=44.8u l=5.6u ng=32
XC5 y5 vcp x5 vdd sg13_lv_pmos w=9.6u l=1.2u ng=32

Xs0 d0 d0b y0 bus dump vdd dt_trim_steer
Xs1 d1 d1b y1 bus dump vdd dt_trim_steer
Xs2 d2 d2b y2 bus dump vdd dt_trim_steer
Xs3 d3 d3b y3 bus dump vdd dt_trim_steer
Xs4 d4 d4b y4 bus dump vdd dt_trim_steer
Xs5 d5 d5b y5 bus dump vdd dt_trim_steer

* common drains, opened in power-down
* l=0.3u: off-leakage in power-down; w=2u still passes idrv at slow, 1.08 V
XSbus nin pd bus vdd sg13_lv_pmos w=2u l=0.3u
XSdc vss pd dump vdd sg13_lv_pmos w=1u l=0.3u

* output diode at the full idrv, cascoded
* 100 um^2 for matching; W/L 1/8 leaves the legs headroom at slow, 1.08 V, and its gate load
* stays small enough for the wake limit
XNd nd ndg vss vss sg13_lv_nmos w=3.5u l=28u
* The input cascode is 1.4x wider than the output one. The output cascode sits at a far larger
* V_DS, which lowers its V_GS, so the wider input cascode puts nd at the output copy's drain.
XNdc nin busg nd vss sg13_lv_nmos w=2.8u l=8u
XLd2 ndg pdb nd vss sg13_lv_nmos w=0.15u l=0.13u
XLdc busg pdb nin vss sg13_lv_nmos w=0.15u l=0.13u

* output copy into the ring's drive diode
XNo no ndg vss vss sg13_lv_nmos w=3.5u l=28u
XNoc noc busg no vss sg13_lv_nmos w=2u l=8u
* w=3u: passes the full idrv at slow, 1.08 V; its gate tunnelling adds to idrv at fast
XSo idrv pd noc vdd sg13_lv_pmos w=3u l=0.13u

* wake boost, a one-shot of a few us from pd falling or from the supply ramp
* It pulls ~0.1-1 uA through the reference and summing branches, so their gate lines slew to near
* their final levels at once instead of on I_in alone; they then settle as diodes. pd discharges
* the timing cap, and the long PMOS recharges it with no current left once it is charged.
XBr bt pd vss vss sg13_lv_nmos w=0.15u l=0.13u
XBc bt pd vdd vdd sg13_lv_pmos w=0.15u l=40u
XCbt bt vss cap_cmim w=12u l=12u

* boost = nor(bt, pd)
XBn1 bst bt vss vss sg13_lv_nmos w=0.15u l=0.13u
XBn2 bst pd vss vss sg13_lv_nmos w=0.15u l=0.13u
XBp1 bq bt vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XBp2 bst pd bq vdd sg13_lv_pmos w=0.3u l=0.13u
XBip bstb bst vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XBin bstb bst vss vss sg13_lv_nmos w=0.15u l=0.13u

* boost currents
XBa nac bstb vdd vdd sg13_lv_pmos w=0.3u l=16u
XBs vcp bst vss vss sg13_lv_nmos w=0.15u l=24u
.ends
