Quorx trigger window on a slow VCAP ramp, bank from the real converter and mirror, code 64
.include $ROOT/ip/quorx_ota.sp
.include $ROOT/ip/quorx_vi.sp
.include $ROOT/ip/quorx_mirror.sp
.include $ROOT/ip/quorx_tcap.sp
.include $ROOT/ip/quorx_div.sp
.param ton=20n
.param tramp=1.5u
.csparam half={vdd/2}
.csparam rest_end={ton-1n}
.csparam settle_start={tramp-200n}
.csparam ramp_start={tramp}
.csparam ramp_top={tramp+2u}
.csparam ramp_end={tramp+4u}
.csparam tran_end={tramp+4u-1n}

* SUPPLY, REFERENCE AND ENABLE
vsupply vdd 0 {vdd}
vref_src vref_drive 0 {vref}
rref vref_drive vref 10k
cref vref 0 1p
vrun run_drive 0 pwl(0 0 {ton} 0 {ton+200p} {vdd})
rrun run_drive run 1k
vrunb runb_drive 0 pwl(0 {vdd} {ton} {vdd} {ton+200p} 0)
rrunb runb_drive runb 1k
ven en_drive 0 pwl(0 0 {ton} 0 {ton+200p} {vdd})
ren en_drive en 1k

* TRIM INPUTS, CODE 64
vtrim6 trim6_drive 0 {vdd}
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

* BIAS AND BANK
xvi vdd 0 vref run runb trim6 trim5 trim4 trim3 trim2 trim1 trim0 vr vbp quorx_vi
xmirror vdd 0 vbp run vr ich isr ib i2 i3 if ikf ik6 ik5 ik4 ik3 ik2 ik1 ik0 quorx_mirror

* SLOW RAMP
* VCAP waits at 0.1 V until the bank and the PTAT share have settled, then sweeps up and back at 0.4 mV/ns.
* The timing capacitor's steering sits on the ramp, so its switches load PHI and PHIB as in the core.
vramp vcap 0 pwl(0 0.1 {tramp} 0.1 {tramp+2u} 0.9 {tramp+4u} 0.1)
xtcap vdd 0 ich isr phi phib runb vcap quorx_tcap

* TRIGGER AND ITS LOAD
xtrig vdd 0 vcap ib i2 i3 if ikf run runb ik6 ik5 ik4 ik3 ik2 ik1 ik0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 phi phib trig quorx_trig
xdiv vdd 0 trig en clk run_div runb_div quorx_div

.save v(vcap) v(phi) v(vbp) v(vr) v(ib) v(xtrig.s) v(xtrig.pa)
.control
tran 1n $&ramp_end 0 1n
let points = length(time)
if time[points-1] < tran_end
  echo "window_error: transient stopped early"
  quit 1
end

* OPERATING POINT CHECK
* When gmin and source stepping fail, ngspice takes the end of a transient as the operating point and
* only says so in a note. A real DC solution stays put while the enable is still low, so any drift before
* the enable edge fails the run.
let drift = 0
foreach node vbp vr ib xtrig.s xtrig.pa phi
  let node_pp = 1
  meas tran node_pp pp v($node) from=0 to=$&rest_end
  if node_pp > drift
    let drift = node_pp
  end
end
if drift > 1m
  echo "window_error: operating point not at rest, $&drift V of drift before the enable"
  quit 1
end

* SETTLING
* The ramp starts only once the bank and the PTAT share have brought N1's source to rest.
let source_pp = 1
meas tran source_pp pp v(xtrig.s) from=$&settle_start to=$&ramp_start
if source_pp > 2m
  echo "window_error: N1's source still moving at the start of the ramp, $&source_pp V in 200 ns"
  quit 1
end

* WINDOW
let vh = -1
let vl = -1
meas tran vh find v(vcap) when v(phi)=$&half rise=1 from=$&ramp_start to=$&ramp_top
meas tran vl find v(vcap) when v(phi)=$&half fall=1 from=$&ramp_top to=$&ramp_end
if (vh < 0) | (vl < 0)
  echo "window_error: no trip on the ramp"
  quit 1
end
let vh_mv = vh*1000
let vl_mv = vl*1000
let dv_mv = (vh-vl)*1000
echo "vh_mv = $&vh_mv"
echo "vl_mv = $&vl_mv"
echo "dv_mv = $&dv_mv"
.endc
.end
