Quorx R_S string and P3 steering at codes 0, 32, 64 and 127 over temperature
* Each trigger takes its bank currents from its own quorx_mirror and quorx_vi, with the converter
* at code 64 in every copy, so only the steering code differs between them. VCAP is held at
* ground, which keeps every comparator in its charging phase with P3 and the PTAT share on N1's
* source. The steps of V(S) from code 0 then carry P3 alone.
vdd vdd 0 {vdd}
vref_src vref_drive 0 {vref}
rref vref_drive vref 10k
cref vref 0 1p
vrun run 0 {vdd}
vrunb runb 0 0
vcap vcap 0 0
vhigh high_drive 0 {vdd}
vlow low_drive 0 0
rbank6 high_drive bank6 1k
rbank_low low_drive bank_low 1k

* CODE 0
rt0_c0 low_drive t0_c0 1k
rt1_c0 low_drive t1_c0 1k
rt2_c0 low_drive t2_c0 1k
rt3_c0 low_drive t3_c0 1k
rt4_c0 low_drive t4_c0 1k
rt5_c0 low_drive t5_c0 1k
rt6_c0 low_drive t6_c0 1k
xvi_c0 vdd 0 vref run runb bank6 bank_low bank_low bank_low bank_low bank_low bank_low vr_c0 vbp_c0 quorx_vi
xbank_c0 vdd 0 vbp_c0 run vr_c0 ich_c0 isr_c0 ib_c0 i2_c0 i3_c0 if_c0 ikf_c0 ik6_c0 ik5_c0 ik4_c0 ik3_c0 ik2_c0 ik1_c0 ik0_c0 quorx_mirror
xcap_c0 vdd 0 ich_c0 isr_c0 phi_c0 phib_c0 runb vcap quorx_tcap
x_c0 vdd 0 vcap ib_c0 i2_c0 i3_c0 if_c0 ikf_c0 run runb ik6_c0 ik5_c0 ik4_c0 ik3_c0 ik2_c0 ik1_c0 ik0_c0 t6_c0 t5_c0 t4_c0 t3_c0 t2_c0 t1_c0 t0_c0 phi_c0 phib_c0 trig_c0 quorx_trig

* CODE 32
rt0_c32 low_drive t0_c32 1k
rt1_c32 low_drive t1_c32 1k
rt2_c32 low_drive t2_c32 1k
rt3_c32 low_drive t3_c32 1k
rt4_c32 low_drive t4_c32 1k
rt5_c32 high_drive t5_c32 1k
rt6_c32 low_drive t6_c32 1k
xvi_c32 vdd 0 vref run runb bank6 bank_low bank_low bank_low bank_low bank_low bank_low vr_c32 vbp_c32 quorx_vi
xbank_c32 vdd 0 vbp_c32 run vr_c32 ich_c32 isr_c32 ib_c32 i2_c32 i3_c32 if_c32 ikf_c32 ik6_c32 ik5_c32 ik4_c32 ik3_c32 ik2_c32 ik1_c32 ik0_c32 quorx_mirror
xcap_c32 vdd 0 ich_c32 isr_c32 phi_c32 phib_c32 runb vcap quorx_tcap
x_c32 vdd 0 vcap ib_c32 i2_c32 i3_c32 if_c32 ikf_c32 run runb ik6_c32 ik5_c32 ik4_c32 ik3_c32 ik2_c32 ik1_c32 ik0_c32 t6_c32 t5_c32 t4_c32 t3_c32 t2_c32 t1_c32 t0_c32 phi_c32 phib_c32 trig_c32 quorx_trig

* CODE 64
rt0_c64 low_drive t0_c64 1k
rt1_c64 low_drive t1_c64 1k
rt2_c64 low_drive t2_c64 1k
rt3_c64 low_drive t3_c64 1k
rt4_c64 low_drive t4_c64 1k
rt5_c64 low_drive t5_c64 1k
rt6_c64 high_drive t6_c64 1k
xvi_c64 vdd 0 vref run runb bank6 bank_low bank_low bank_low bank_low bank_low bank_low vr_c64 vbp_c64 quorx_vi
xbank_c64 vdd 0 vbp_c64 run vr_c64 ich_c64 isr_c64 ib_c64 i2_c64 i3_c64 if_c64 ikf_c64 ik6_c64 ik5_c64 ik4_c64 ik3_c64 ik2_c64 ik1_c64 ik0_c64 quorx_mirror
xcap_c64 vdd 0 ich_c64 isr_c64 phi_c64 phib_c64 runb vcap quorx_tcap
x_c64 vdd 0 vcap ib_c64 i2_c64 i3_c64 if_c64 ikf_c64 run runb ik6_c64 ik5_c64 ik4_c64 ik3_c64 ik2_c64 ik1_c64 ik0_c64 t6_c64 t5_c64 t4_c64 t3_c64 t2_c64 t1_c64 t0_c64 phi_c64 phib_c64 trig_c64 quorx_trig

* CODE 127
rt0_c127 high_drive t0_c127 1k
rt1_c127 high_drive t1_c127 1k
rt2_c127 high_drive t2_c127 1k
rt3_c127 high_drive t3_c127 1k
rt4_c127 high_drive t4_c127 1k
rt5_c127 high_drive t5_c127 1k
rt6_c127 high_drive t6_c127 1k
xvi_c127 vdd 0 vref run runb bank6 bank_low bank_low bank_low bank_low bank_low bank_low vr_c127 vbp_c127 quorx_vi
xbank_c127 vdd 0 vbp_c127 run vr_c127 ich_c127 isr_c127 ib_c127 i2_c127 i3_c127 if_c127 ikf_c127 bit6 bit5 bit4 bit3 bit2 bit1 bit0 quorx_mirror
* 0 V ammeters on the seven bits, which all enter N1's source at code 127
vbit6 bit6 ik6_c127 0
vbit5 bit5 ik5_c127 0
vbit4 bit4 ik4_c127 0
vbit3 bit3 ik3_c127 0
vbit2 bit2 ik2_c127 0
vbit1 bit1 ik1_c127 0
vbit0 bit0 ik0_c127 0
xcap_c127 vdd 0 ich_c127 isr_c127 phi_c127 phib_c127 runb vcap quorx_tcap
x_c127 vdd 0 vcap ib_c127 i2_c127 i3_c127 if_c127 ikf_c127 run runb ik6_c127 ik5_c127 ik4_c127 ik3_c127 ik2_c127 ik1_c127 ik0_c127 t6_c127 t5_c127 t4_c127 t3_c127 t2_c127 t1_c127 t0_c127 phi_c127 phib_c127 trig_c127 quorx_trig

.control
* A failed operating point must stop the bench, not fall back to a transient one.
optran 1 1 1 0 10u 0
let v = vector(12)
let k = 0
foreach t -40 27 125
  set temp = $t
  op
  let v[k+0] = v(x_c0.s)
  let v[k+1] = v(x_c32.s)
  let v[k+2] = v(x_c64.s)
  let v[k+3] = v(x_c127.s)
  let k = k + 4
end
* R_S from the step of V(S) between codes 0 and 127 and the current of the seven bits, at 27 C
set temp = 27
op
let bits = i(vbit6) + i(vbit5) + i(vbit4) + i(vbit3) + i(vbit2) + i(vbit1) + i(vbit0)
let rs_kohm = (v[7]-v[4])/bits/1000
echo "rs_kohm = $&rs_kohm"
let rs_ratio0 = v[4]/v[6]
let rs_ratio127 = v[7]/v[6]
echo "rs_ratio0 = $&rs_ratio0"
echo "rs_ratio127 = $&rs_ratio127"
* steps from code 0, against their 27 C values, worst of cold and hot
* Taking steps from code 0 removes any current into N1's source that does not follow the code,
* such as the PTAT share.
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
