Quorx trigger on a slow ramp and on the real capacitor ramp, code 64
.include $ROOT/benches/trim64.inc

* BANK BIAS
* A replica diode on an ideal reference stands in for the converter, which this bench leaves out.
iref vbp 0 4u
xref vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u
vdd vdd 0 {vdd}
vrun run 0 {vdd}
vrunb runb 0 0
vvr vr 0 0.4

* SLOW RAMP
* 0.1 to 0.9 V in 2 us, 0.4 mV/ns, far below the 10 mV/ns of the real ramp.
vslow vcap_s 0 pwl(0 0.1 2u 0.9 4u 0.1)
xms vdd 0 vbp run vr ich_s isr_s ib_s i2_s i3_s if_s kfs k6s k5s k4s k3s k2s k1s k0s quorx_mirror
vchs ich_s 0 0.5
xnss isr_s isr_s 0 0 sg13_lv_nmos w=2u l=4u
xts vdd 0 vcap_s ib_s i2_s i3_s if_s kfs run runb k6s k5s k4s k3s k2s k1s k0s trim6 trim5 trim4 trim3 trim2 trim1 trim0 phi_s phib_s trig_s quorx_trig

* REAL RAMP
xmr vdd 0 vbp run vr ich isr ib i2 i3 if kf k6 k5 k4 k3 k2 k1 k0 quorx_mirror
xcap vdd 0 ich isr phi phib runb vcap quorx_tcap
xtr vdd 0 vcap ib i2 i3 if kf run runb k6 k5 k4 k3 k2 k1 k0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 phi phib trig quorx_trig

* P5 HEADROOM PROBES
ep5u p5u 0 vdd xmr.mb1 1
ep5c p5c 0 xmr.mb1 ib 1

.save v(p5u) v(p5c) v(vcap_s) v(phi_s) v(vcap) v(phi) v(ib) v(ib_s) v(xmr.mb1) v(xms.mb1)
.control
tran 0.5n 4u 0 0.5n
meas tran vh find v(vcap_s) when v(phi_s)=0.6 rise=1
meas tran vl find v(vcap_s) when v(phi_s)=0.6 fall=1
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
meas tran th1 when v(vcap)=$&vh rise=20
meas tran ph1 when v(phi)=0.6 rise=1 td=$&th1
meas tran tl1 when v(vcap)=$&vl fall=20
meas tran pl1 when v(phi)=0.6 fall=1 td=$&tl1
let delay_high_ns = (ph1-th1)*1e9
let delay_low_ns = (pl1-tl1)*1e9
echo "delay_high_ns = $&delay_high_ns"
echo "delay_low_ns = $&delay_low_ns"
meas tran c1 when v(phi)=0.6 rise=20
meas tran c2 when v(phi)=0.6 rise=40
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
