loop -- return ratio of the dt_vthref loop at its operating point, and I_vth
* The loop is a single loop through vbp_vth (a port) and the internal node y (gate of xm3).
* Method: two shunt current injections, the loop left closed (no copy of the cell, no break):
*   run A: 1 A (ac) into vbp_vth   ->  H1 = v(y)/v(vbp_vth)     (forward: vbp_vth -> y)
*   run B: 1 A (ac) into xvth.y    ->  H2 = v(vbp_vth)/v(y)     (return: y -> vbp_vth)
* Reduced to the two nodes y and vbp_vth, the cell's admittance matrix gives
* H1 = -Y12/Y11 and H2 = -Y21/Y22, so T = -H1*H2 = -Y12*Y21/(Y11*Y22) and the closed loop's
* characteristic polynomial is Y11*Y22*(1+T): T is the loop's return ratio across the cut
* between y and vbp_vth with both sides loaded as in the closed loop. T > 0 at DC means
* negative feedback; phase margin = 180 + arg(T) at |T| = 1.
* The injection at y is a bench element on the cell's inner net (as a probe v(xvth.y) is).
* The unit copy PMOS stays on vbp_vth as its load, as the trim block's copy will.
vdd vdd 0 {vdd}
vpd pd 0 0
Xvth vdd 0 pd vbp_vth dt_vthref
* unit copy of I_vth (sg13_lv_pmos w=1u l=4u), into 0.6 V
xpm om vbp_vth vdd vdd sg13_lv_pmos w=1u l=4u
vm om 0 0.6
* the ring's load-line copy, and the top level's wiring on vbp_vth (make layout-top)
xpr orl vbp_vth vdd vdd sg13_lv_pmos w=1u l=4u
vr orl 0 0.6
cwr vbp_vth 0 36.95f
ib 0 vbp_vth dc 0 ac 1
iy 0 xvth.y dc 0 ac 0
* guide the operating point away from the zero-current state
.nodeset v(xvth.x)=0.28 v(xvth.y)=0.4 v(vbp_vth)={vdd-0.42} v(xvth.s)=0
.control
op
let i_vth_na = 1e9*i(vm)
echo "i_vth_na = $&i_vth_na"
let v_x = v(xvth.x)
let v_y = v(xvth.y)
let v_bp = v(vbp_vth)
echo "vth_vx = $&v_x"
echo "vth_vy = $&v_y"
echo "vth_vbp = $&v_bp"
ac dec 40 1 100meg
let ha = v(xvth.y)/v(vbp_vth)
alter ib acmag=0
alter iy acmag=1
ac dec 40 1 100meg
let hb = v(vbp_vth)/v(xvth.y)
let t = -ac1.ha*hb
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf
meas ac t0db find tdb at=1
let vth_pm_deg = 180+ph_ugf
let vth_ugf_khz = ugf/1e3
echo "vth_loop_gain_db = $&t0db"
echo "vth_ugf_khz = $&vth_ugf_khz"
echo "vth_pm_deg = $&vth_pm_deg"
rusage time > loop.usage
.endc
.end
