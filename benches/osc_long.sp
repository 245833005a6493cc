Quorx whole oscillator from enable at code 64, long run
.include $ROOT/ip/quorx.sp
.include $ROOT/build/rtl/quorx_ready.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim64.inc
.param ten=100n

.save v(clk)
.control
set wr_singlescale
set wr_vecnames
tran 300p 3u 0 300p
wrdata clk.txt v(clk)
.endc
.end
