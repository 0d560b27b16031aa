* dt_ptat: PTAT current, a self-biased subthreshold beta multiplier with its start-up

.subckt dt_ptat vdd vss pd vbp_ptat vbn_ptat
* pmos mirror
* the unit PMOS of vbp_ptat. l=4u for output resistance, w=1u keeps it in moderate inversion
* with headroom at 1.08 V.
XPa da vbp_ptat vdd vdd sg13_lv_pmos w=1u l=4u
XPb vbp_ptat vbp_ptat vdd vdd sg13_lv_pmos w=1u l=4u

* drain switches, off in power-down
* Sa is narrow and long because its V_SG sets da, the cascode's gate bias. Sb drops < 1 mV.
* PMOS, because an off lv NMOS leaks far more at fast, 80 C.
XSa da pd vbn_ptat vdd sg13_lv_pmos w=0.3u l=1u
XSb vbp_ptat pd dc vdd sg13_lv_pmos w=1u l=0.5u

* cascode for the K side
* Its gate da does not move with vdd, so I_ptat does not follow vdd through the lv NMOS's
* drain-induced gain. Wide, so that its small V_GS leaves the K side headroom at slow.
XCb dc da db vss sg13_lv_nmos w=4u l=1u

* 1:K pair, K = 8, separate units for common-centroid layout
* w=1u l=8u: a wider lv NMOS leaks more than I_ptat at V_GS = 0 at fast, 80 C
XNa vbn_ptat vbn_ptat vss vss sg13_lv_nmos w=1u l=8u
XNb1 db vbn_ptat nr vss sg13_lv_nmos w=1u l=8u
XNb2 db vbn_ptat nr vss sg13_lv_nmos w=1u l=8u
XNb3 db vbn_ptat nr vss sg13_lv_nmos w=1u l=8u
XNb4 db vbn_ptat nr vss sg13_lv_nmos w=1u l=8u
XNb5 db vbn_ptat nr vss sg13_lv_nmos w=1u l=8u
XNb6 db vbn_ptat nr vss sg13_lv_nmos w=1u l=8u
XNb7 db vbn_ptat nr vss sg13_lv_nmos w=1u l=8u
XNb8 db vbn_ptat nr vss sg13_lv_nmos w=1u l=8u

* R_p, ~2.0 MOhm of rppd: n*UT*ln(8) across it at ~33 nA
XRp nr vss vss rppd w=0.5u l=40u b=95 sw_et=1

* start-up kick
* kn low means not started. l=4u bounds the kick to ~1-2 uA into vbn_ptat.
XKick dk kn vdd vdd sg13_lv_pmos w=0.15u l=4u
XKsw dk pd vbn_ptat vdd sg13_lv_pmos w=0.15u l=0.5u

* start-up sense, a copy of the unit PMOS that charges kn once the core runs
XSense ds vbp_ptat vdd vdd sg13_lv_pmos w=1u l=4u
XSsw ds pd kn vdd sg13_lv_pmos w=0.15u l=0.5u

* hold kn low in power-down
* Two minimum devices in series. Their gates tunnel from pd, so the area is kept minimal, and
* their stacked off-leakage through the sense is the start-up's residual once running
* (l=0.13u leaks least in this kit).
XHold1 kn pd xh vss sg13_lv_nmos w=0.15u l=0.13u
XHold2 xh pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* holds kn near vss while the supply ramps
XCk kn vss cap_cmim w=6u l=6u
.ends dt_ptat
