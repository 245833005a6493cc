Quorx R_S string and P3 steering at codes 0, 32, 64 and 127 over temperature
* Ideal currents stand in for the mirror bank (62.5 nA a code step, 120 steps fixed), so
* V(S) while charging is (120 + code) steps through the string.
vdd vdd 0 {vdd}
* Stopped state: the comparator is held in the charging phase and the PTAT share is off,
* so V(S) carries only P3.
vrunb runb 0 {vdd}
vptat ptat_off 0 0
vcap vcap 0 0

* CODE 0
ib_c0 vdd ib_c0 4u
i2_c0 vdd i2_c0 4u
i3_c0 vdd i3_c0 4u
if_c0 vdd if_c0 1u
ikf_c0 vdd ikf_c0 7.5u
ik0_c0 vdd ik0_c0 62.5n
vt0_c0 t0_c0 0 0
ik1_c0 vdd ik1_c0 125n
vt1_c0 t1_c0 0 0
ik2_c0 vdd ik2_c0 250n
vt2_c0 t2_c0 0 0
ik3_c0 vdd ik3_c0 500n
vt3_c0 t3_c0 0 0
ik4_c0 vdd ik4_c0 1000n
vt4_c0 t4_c0 0 0
ik5_c0 vdd ik5_c0 2000n
vt5_c0 t5_c0 0 0
ik6_c0 vdd ik6_c0 4000n
vt6_c0 t6_c0 0 0
xc0 vdd 0 vcap ib_c0 i2_c0 i3_c0 if_c0 ikf_c0 ptat_off runb ik6_c0 ik5_c0 ik4_c0 ik3_c0 ik2_c0 ik1_c0 ik0_c0 t6_c0 t5_c0 t4_c0 t3_c0 t2_c0 t1_c0 t0_c0 phi_c0 phib_c0 trig_c0 quorx_trig

* CODE 32
ib_c32 vdd ib_c32 4u
i2_c32 vdd i2_c32 4u
i3_c32 vdd i3_c32 4u
if_c32 vdd if_c32 1u
ikf_c32 vdd ikf_c32 7.5u
ik0_c32 vdd ik0_c32 62.5n
vt0_c32 t0_c32 0 0
ik1_c32 vdd ik1_c32 125n
vt1_c32 t1_c32 0 0
ik2_c32 vdd ik2_c32 250n
vt2_c32 t2_c32 0 0
ik3_c32 vdd ik3_c32 500n
vt3_c32 t3_c32 0 0
ik4_c32 vdd ik4_c32 1000n
vt4_c32 t4_c32 0 0
ik5_c32 vdd ik5_c32 2000n
vt5_c32 t5_c32 0 {vdd}
ik6_c32 vdd ik6_c32 4000n
vt6_c32 t6_c32 0 0
xc32 vdd 0 vcap ib_c32 i2_c32 i3_c32 if_c32 ikf_c32 ptat_off runb ik6_c32 ik5_c32 ik4_c32 ik3_c32 ik2_c32 ik1_c32 ik0_c32 t6_c32 t5_c32 t4_c32 t3_c32 t2_c32 t1_c32 t0_c32 phi_c32 phib_c32 trig_c32 quorx_trig

* CODE 64
ib_c64 vdd ib_c64 4u
i2_c64 vdd i2_c64 4u
i3_c64 vdd i3_c64 4u
if_c64 vdd if_c64 1u
ikf_c64 vdd ikf_c64 7.5u
ik0_c64 vdd ik0_c64 62.5n
vt0_c64 t0_c64 0 0
ik1_c64 vdd ik1_c64 125n
vt1_c64 t1_c64 0 0
ik2_c64 vdd ik2_c64 250n
vt2_c64 t2_c64 0 0
ik3_c64 vdd ik3_c64 500n
vt3_c64 t3_c64 0 0
ik4_c64 vdd ik4_c64 1000n
vt4_c64 t4_c64 0 0
ik5_c64 vdd ik5_c64 2000n
vt5_c64 t5_c64 0 0
ik6_c64 vdd ik6_c64 4000n
vt6_c64 t6_c64 0 {vdd}
xc64 vdd 0 vcap ib_c64 i2_c64 i3_c64 if_c64 ikf_c64 ptat_off runb ik6_c64 ik5_c64 ik4_c64 ik3_c64 ik2_c64 ik1_c64 ik0_c64 t6_c64 t5_c64 t4_c64 t3_c64 t2_c64 t1_c64 t0_c64 phi_c64 phib_c64 trig_c64 quorx_trig

* CODE 127
ib_c127 vdd ib_c127 4u
i2_c127 vdd i2_c127 4u
i3_c127 vdd i3_c127 4u
if_c127 vdd if_c127 1u
ikf_c127 vdd ikf_c127 7.5u
ik0_c127 vdd ik0_c127 62.5n
vt0_c127 t0_c127 0 {vdd}
ik1_c127 vdd ik1_c127 125n
vt1_c127 t1_c127 0 {vdd}
ik2_c127 vdd ik2_c127 250n
vt2_c127 t2_c127 0 {vdd}
ik3_c127 vdd ik3_c127 500n
vt3_c127 t3_c127 0 {vdd}
ik4_c127 vdd ik4_c127 1000n
vt4_c127 t4_c127 0 {vdd}
ik5_c127 vdd ik5_c127 2000n
vt5_c127 t5_c127 0 {vdd}
ik6_c127 vdd ik6_c127 4000n
vt6_c127 t6_c127 0 {vdd}
xc127 vdd 0 vcap ib_c127 i2_c127 i3_c127 if_c127 ikf_c127 ptat_off runb ik6_c127 ik5_c127 ik4_c127 ik3_c127 ik2_c127 ik1_c127 ik0_c127 t6_c127 t5_c127 t4_c127 t3_c127 t2_c127 t1_c127 t0_c127 phi_c127 phib_c127 trig_c127 quorx_trig

.control
let v = vector(12)
let k = 0
foreach t -40 27 125
  set temp = $t
  op
  let v[k+0] = v(xc0.s)
  let v[k+1] = v(xc32.s)
  let v[k+2] = v(xc64.s)
  let v[k+3] = v(xc127.s)
  let k = k + 4
end
let rs_kohm = v[6]/11.5e-6/1000
echo "rs_kohm = $&rs_kohm"
let rs_ratio0 = v[4]/v[6]
let rs_ratio127 = v[7]/v[6]
echo "rs_ratio0 = $&rs_ratio0"
echo "rs_ratio127 = $&rs_ratio127"
* steps from code 0, against their 27 C values, worst of cold and hot
* Taking steps from code 0 removes any current into N1's source that does not follow the code,
* such as the leakage of the stopped PTAT output at 125 C.
let dev = vector(4)
let dev[0] = abs(((v[1]-v[0])/(v[2]-v[0]))/((v[5]-v[4])/(v[6]-v[4]))-1)*100
let dev[1] = abs(((v[3]-v[0])/(v[2]-v[0]))/((v[7]-v[4])/(v[6]-v[4]))-1)*100
let dev[2] = abs(((v[9]-v[8])/(v[10]-v[8]))/((v[5]-v[4])/(v[6]-v[4]))-1)*100
let dev[3] = abs(((v[11]-v[8])/(v[10]-v[8]))/((v[7]-v[4])/(v[6]-v[4]))-1)*100
let rs_ratio_drift_pct = vecmax(dev)
echo "rs_ratio_drift_pct = $&rs_ratio_drift_pct"
let rs_tc_ppm = (v[10]-v[2])/v[6]/165*1e6
echo "rs_tc_ppm = $&rs_tc_ppm"
.endc
.end
