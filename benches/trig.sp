Quorx trigger on a slow ramp and on the real capacitor ramp, code 64
.include $ROOT/benches/trim64.inc

* SUPPLY, REFERENCE AND ENABLE
vdd vdd 0 {vdd}
vref_src vref_drive 0 {vref}
rref vref_drive vref 10k
cref vref 0 1p
vrun_src run_drive 0 pwl(0 0 100n 0 100.2n {vdd})
rrun run_drive run 1k
vrunb_src runb_drive 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rrunb runb_drive runb 1k

* SLOW RAMP
* 0.1 to 0.9 V in 2 us, 0.4 mV/ns, far below the 10 mV/ns of the real ramp, from 1 us on, once
* the bank has settled. The bank is biased by its own converter, as in the top cell.
vslow vcap_s 0 pwl(0 0.1 1u 0.1 3u 0.9 5u 0.1)
xvis vdd 0 vref run runb trim6 trim5 trim4 trim3 trim2 trim1 trim0 vr_s vbp_s quorx_vi
xms vdd 0 vbp_s run vr_s ich_s isr_s ib_s i2_s i3_s if_s kfs k6s k5s k4s k3s k2s k1s k0s quorx_mirror
xcaps vdd 0 ich_s isr_s phi_s phib_s runb vcap_s quorx_tcap
xload_s_n trig_s_b trig_s 0 0 sg13_lv_nmos w=0.74u l=0.13u
xload_s_p trig_s_b trig_s vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xts vdd 0 vcap_s ib_s i2_s i3_s if_s kfs run runb k6s k5s k4s k3s k2s k1s k0s trim6 trim5 trim4 trim3 trim2 trim1 trim0 phi_s phib_s trig_s quorx_trig

* REAL RAMP
xvir vdd 0 vref run runb trim6 trim5 trim4 trim3 trim2 trim1 trim0 vr vbp quorx_vi
xmr vdd 0 vbp run vr ich isr ib i2 i3 if kf k6 k5 k4 k3 k2 k1 k0 quorx_mirror
xcap vdd 0 ich isr phi phib runb vcap quorx_tcap
xtr vdd 0 vcap ib i2 i3 if kf run runb k6 k5 k4 k3 k2 k1 k0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 phi phib trig quorx_trig
xload_n trig_b trig 0 0 sg13_lv_nmos w=0.74u l=0.13u
xload_p trig_b trig vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* P5 HEADROOM PROBES
ep5u p5u 0 vdd xmr.mb1 1
ep5c p5c 0 xmr.mb1 ib 1

.save v(p5u) v(p5c) v(vcap_s) v(phi_s) v(vcap) v(phi) v(ib) v(ib_s) v(xmr.mb1) v(xms.mb1)
.csparam half={vdd/2}
.control
tran 0.5n 5u 0 0.5n
meas tran vh find v(vcap_s) when v(phi_s)=$&half rise=1 td=1u
* V_L on the falling ramp, after its turn at 3 us. A fall of PHI before then is the trigger
* chattering at V_H on the rising ramp, which ramp_chatter prints as 1.
meas tran vl find v(vcap_s) when v(phi_s)=$&half fall=1 td=3u
meas tran first_fall when v(phi_s)=$&half fall=1 td=1u
let ramp_chatter = first_fall lt 3e-6
echo "ramp_chatter = $&ramp_chatter"
let vh_mv = vh*1000
let vl_mv = vl*1000
let dv_mv = (vh-vl)*1000
echo "vh_mv = $&vh_mv"
echo "vl_mv = $&vl_mv"
echo "dv_mv = $&dv_mv"
meas tran vcap_hi max v(vcap) from=2u to=3u
meas tran vcap_lo min v(vcap) from=2u to=3u
let overshoot_high_mv = (vcap_hi-vh)*1000
let overshoot_low_mv = (vl-vcap_lo)*1000
echo "overshoot_high_mv = $&overshoot_high_mv"
echo "overshoot_low_mv = $&overshoot_low_mv"
* TRIP DELAYS
* The delay is the time that the real ramp runs past the static threshold, from its overshoot
* and its slope between 30% and 70% of the window. On the fast real ramp the comparator can trip
* before VCAP reaches the static V_H, so the high delay can be negative.
let level_low = vl + 0.3*(vh - vl)
let level_high = vl + 0.7*(vh - vl)
meas tran up_low when v(vcap)=$&level_low rise=20
meas tran up_high when v(vcap)=$&level_high rise=1 td=$&up_low
meas tran down_high when v(vcap)=$&level_high fall=20
meas tran down_low when v(vcap)=$&level_low fall=1 td=$&down_high
let up_slope = (level_high - level_low)/(up_high - up_low)
let down_slope = (level_high - level_low)/(down_low - down_high)
let delay_high_ns = (vcap_hi - vh)/up_slope*1e9
let delay_low_ns = (vl - vcap_lo)/down_slope*1e9
echo "delay_high_ns = $&delay_high_ns"
echo "delay_low_ns = $&delay_low_ns"
meas tran c1 when v(phi)=$&half rise=20
meas tran c2 when v(phi)=$&half rise=40
let core_mhz = 20/(c2-c1)/1e6
echo "core_mhz = $&core_mhz"
meas tran p5_unit_min min v(p5u) from=2u to=3u
meas tran p5_cascode_min min v(p5c) from=2u to=3u
let p5_unit_mv = p5_unit_min*1000
let p5_cascode_mv = p5_cascode_min*1000
echo "p5_unit_mv = $&p5_unit_mv"
echo "p5_cascode_mv = $&p5_cascode_mv"
.endc
.end
