Quorx converter loop gain at trim codes 0 and 127
.option num_threads=1

* SUPPLY, ENABLE AND REFERENCE
vdd vdd 0 {vdd}
vrun run 0 {vdd}
vrunb runb 0 0
vref vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 1p

* TRIM LEVELS
vhi trim_hi 0 {vdd}
vlo trim_lo 0 0
rcode0 trim_lo code0 1k
rcode127 trim_hi code127 1k

* CODE 0
* The loop is broken at VBP. The 1 GH inductor closes it at DC and the 1 F capacitor
* injects the test signal on the bank side.
xvi0 vdd 0 vref run runb code0 code0 code0 code0 code0 code0 code0 vr0 ota0 quorx_vi
lbrk0 ota0 bank0 1g
cinj0 bank0 inj0 1
vinj0 inj0 0 dc 0 ac 1
xbank0 vdd 0 bank0 run vr0 ich0 isr0 ib0 i2_0 i3_0 if0 ikf_0 ik6_0 ik5_0 ik4_0 ik3_0 ik2_0 ik1_0 ik0_0 quorx_mirror

* CODE 127
xvi127 vdd 0 vref run runb code127 code127 code127 code127 code127 code127 code127 vr127 ota127 quorx_vi
lbrk127 ota127 bank127 1g
cinj127 bank127 inj127 1
vinj127 inj127 0 dc 0 ac 1
xbank127 vdd 0 bank127 run vr127 ich127 isr127 ib127 i2_127 i3_127 if127 ikf_127 ik6_127 ik5_127 ik4_127 ik3_127 ik2_127 ik1_127 ik0_127 quorx_mirror

* BANK OUTPUT TERMINATIONS
vich0 ich0 0 0.5
vich127 ich127 0 0.5
xsink0 isr0 isr0 0 0 sg13_lv_nmos w=2u l=4u
xsink127 isr127 isr127 0 0 sg13_lv_nmos w=2u l=4u
vib0 ib0 0 0.35
vib127 ib127 0 0.35
vi2_0 i2_0 0 0.6
vi2_127 i2_127 0 0.6
vi3_0 i3_0 0 0.6
vi3_127 i3_127 0 0.6
vif0 if0 0 0.5
vif127 if127 0 0.5
vikf_0 ikf_0 0 0.2
vikf_127 ikf_127 0 0.2
vik6_0 ik6_0 0 0.2
vik5_0 ik5_0 0 0.2
vik4_0 ik4_0 0 0.2
vik3_0 ik3_0 0 0.2
vik2_0 ik2_0 0 0.2
vik1_0 ik1_0 0 0.2
vik0_0 ik0_0 0 0.2
vik6_127 ik6_127 0 0.2
vik5_127 ik5_127 0 0.2
vik4_127 ik4_127 0 0.2
vik3_127 ik3_127 0 0.2
vik2_127 ik2_127 0 0.2
vik1_127 ik1_127 0 0.2
vik0_127 ik0_127 0 0.2

.control
ac dec 50 1 1g

* LOOP GAIN
* T = -v(return)/v(inject) is large and positive at DC for negative feedback.
let t0 = -v(ota0)/v(bank0)
let t127 = -v(ota127)/v(bank127)
let mag0 = mag(t0)
let mag127 = mag(t127)
let phase0 = 180/pi*cph(t0)
let phase127 = 180/pi*cph(t127)
let dcgain0_db = db(mag0[0])
let dcgain127_db = db(mag127[0])

* CROSSOVER AND MARGIN
meas ac ugf0_hz when mag0=1 fall=1
meas ac ugf127_hz when mag127=1 fall=1
meas ac phase0_deg find phase0 at=ugf0_hz
meas ac phase127_deg find phase127 at=ugf127_hz
let pm0_deg = 180+phase0_deg
let pm127_deg = 180+phase127_deg
let ugf0_mhz = ugf0_hz/1e6
let ugf127_mhz = ugf127_hz/1e6
if pm0_deg < pm127_deg
  let pm_deg = pm0_deg
else
  let pm_deg = pm127_deg
end

echo dcgain0_db = $&dcgain0_db
echo dcgain127_db = $&dcgain127_db
echo ugf0_mhz = $&ugf0_mhz
echo ugf127_mhz = $&ugf127_mhz
echo pm0_deg = $&pm0_deg
echo pm127_deg = $&pm127_deg
echo pm_deg = $&pm_deg
.endc
.end
