vsupply vdd 0 {vdd}
vref_src vref_drive 0 {vref}
rref vref_drive vref 10k
cref vref 0 1p
ven en_drive 0 pwl(0 0 {ten} 0 {ten+200p} {vdd})
ren en_drive en 1k
xdut vdd 0 vref en trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk ready quorx
cready ready 0 10f    ; READY input of the always-on domain and its wire
* The clock-tree root has its own supply, so that vsupply carries the IP's current alone.
vload load_vdd 0 {vdd}
xclkbuf clkbuf clk load_vdd 0 sg13g2_buf_8
cwire clk 0 50f

