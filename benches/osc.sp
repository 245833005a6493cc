Quorx whole oscillator from enable at code 64
.include $ROOT/ip/quorx.sp
.include $ROOT/build/rtl/quorx_ready.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim64.inc
.param ten=100n

.save v(clk) v(xdut.vbp) v(xdut.vr) v(xdut.xtrig.pr) i(vsupply)
.control
set wr_singlescale
set wr_vecnames
tran 300p 1.3u 0 300p
wrdata clk.txt v(clk)
wrdata ptat.txt v(xdut.xtrig.pr)

* SUPPLY CURRENT AND CONVERTER
* The window holds 5 CLK periods at 16 MHz, so the average takes whole cycles.
meas tran idd_avg avg i(vsupply) from=0.9u to=1.2125u
let idd_core_ua = -idd_avg*1e6
echo "idd_core_ua = $&idd_core_ua"
meas tran vbp_pp pp v(xdut.vbp) from=0.9u to=1.3u
let vbp_ripple_mv = vbp_pp*1e3
echo "vbp_ripple_mv = $&vbp_ripple_mv"
meas tran vr_half when v(xdut.vr)=0.2 rise=1
let bank_on_us = (vr_half-100e-9)*1e6
echo "bank_on_us = $&bank_on_us"
.endc
.end
