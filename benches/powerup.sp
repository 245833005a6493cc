Quorx supply ramp with EN low, then start-up from EN at code 64
.include $ROOT/ip/quorx.sp
.include $ROOT/build/rtl/quorx_ready.sp

* SUPPLY RAMP
* VDD rises from 0 in 2 us with EN low. The reference and the set trim bit come up with it,
* as the chip's bandgap buffer and trim register would. EN rises 1 us after the ramp, and the
* run lasts until READY has risen at the slowest corner and 0.6 us of settled clock follows.
vsupply vdd 0 pwl(0 0 2u {vdd})
vref_src vref_drive 0 pwl(0 0 2u {vref})
rref vref_drive vref 10k
cref vref 0 1p
ven en_drive 0 pwl(0 0 3u 0 3.0002u {vdd})
ren en_drive en 1k

* TRIM INPUTS, CODE 64
vtrim6 trim6_drive 0 pwl(0 0 2u {vdd})
rtrim6 trim6_drive trim6 1k
vtrim5 trim5_drive 0 0
rtrim5 trim5_drive trim5 1k
vtrim4 trim4_drive 0 0
rtrim4 trim4_drive trim4 1k
vtrim3 trim3_drive 0 0
rtrim3 trim3_drive trim3 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 1k
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 1k

* CLOCK-TREE AND READY LOADS
xdut vdd 0 vref en trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk ready quorx
cready ready 0 10f    ; READY input of the always-on domain and its wire
vload load_vdd 0 pwl(0 0 2u {vdd})   ; clock-tree root on its own supply, out of the IP's current
xclkbuf clkbuf clk load_vdd 0 sg13g2_buf_8
cwire clk 0 50f

.save v(clk) v(ready) i(vsupply)
.control
set wr_singlescale
set wr_vecnames
tran 300p 6.8u 0 300p
wrdata clk.txt v(clk)
wrdata ready.txt v(ready)

* SUPPLY CURRENT WITH EN LOW
meas tran idd_stopped avg i(vsupply) from=2.5u to=3u
let idd_en_low_core_ua = -idd_stopped*1e6
echo "idd_en_low_core_ua = $&idd_en_low_core_ua"
.endc
.end
