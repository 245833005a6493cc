Quorx timing capacitor seen by the charge current, code 64
.include $ROOT/ip/quorx_ota.sp
.include $ROOT/ip/quorx_vi.sp
.include $ROOT/ip/quorx_mirror.sp
.include $ROOT/ip/quorx_trig.sp
.param trun=100n

* SUPPLY, REFERENCE AND ENABLE
* RUN and RUNB stand in for the divider, which this bench leaves out.
vsupply vdd 0 {vdd}
vref_src vref_drive 0 {vref}
rref vref_drive vref 10k
cref vref 0 1p
vrun run_drive 0 pwl(0 0 {trun} 0 {trun+200p} {vdd})
rrun run_drive run 1k
vrunb runb_drive 0 pwl(0 {vdd} {trun} {vdd} {trun+200p} 0)
rrunb runb_drive runb 1k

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

* CORE
xvi vdd 0 vref run runb trim6 trim5 trim4 trim3 trim2 trim1 trim0 vr vbp quorx_vi
xmirror vdd 0 vbp run vr ich_bank isr ib i2 i3 if ikf ik6 ik5 ik4 ik3 ik2 ik1 ik0 quorx_mirror
vich ich_bank ich 0
xtcap vdd 0 ich isr phi phib runb vcap quorx_tcap
xtrig vdd 0 vcap ib i2 i3 if ikf run runb ik6 ik5 ik4 ik3 ik2 ik1 ik0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 phi phib trig quorx_trig

* DRAWN VALUE
* Four units on their own, ramped by an ideal source, give the corner's drawn C.
* The MIM model has no voltage coefficient, so the range of the ramp does not matter.
vdrawn drawn 0 pwl(0 0.3 1u 0.3 1.5u 0.7)
xdrawn1 drawn 0 cap_cmim w=11.7u l=11.7u
xdrawn2 drawn 0 cap_cmim w=11.7u l=11.7u
xdrawn3 drawn 0 cap_cmim w=11.7u l=11.7u
xdrawn4 drawn 0 cap_cmim w=11.7u l=11.7u

.save v(vcap) i(vich) i(vdrawn)
.control
* ngspice takes a transient as the operating point when gmin and source stepping fail.
* A zero step turns that off, so a failed operating point stops the run with an error.
optran 1 1 1 0 10u 0
tran 0.2n 1.5u 0 0.2n

* SETTLED WINDOW
meas tran vcap_max max v(vcap) from=1u to=1.5u
meas tran vcap_min min v(vcap) from=1u to=1.5u
let swing = vcap_max - vcap_min
let level_low = vcap_min + 0.3*swing
let level_high = vcap_min + 0.7*swing
let swing_mv = swing*1e3
echo "swing_mv = $&swing_mv"

* MIDDLE OF TEN CHARGING RAMPS
* C is the charge that the ammeter passes while VCAP rises from level_low to level_high,
* divided by that step. The window starts 0.9 us after RUN, once the bank and the window have settled.
let ramp = 0
let charge_sum = 0
let time_sum = 0
let from = 1u
while ramp < 10
  meas tran t_low when v(vcap)=$&level_low rise=1 td=$&from
  meas tran t_high when v(vcap)=$&level_high rise=1 td=$&t_low
  meas tran charge integ i(vich) from=$&t_low to=$&t_high
  let charge_sum = charge_sum + charge
  let time_sum = time_sum + t_high - t_low
  let from = t_high
  let ramp = ramp + 1
end
let cap_pf = charge_sum/(10*(level_high - level_low))*1e12
let ich_ua = charge_sum/time_sum*1e6
echo "cap_pf = $&cap_pf"
echo "ich_ua = $&ich_ua"

* PARASITIC SHARE
meas tran drawn_current avg i(vdrawn) from=1.1u to=1.4u
let drawn_pf = -drawn_current/0.8e6*1e12
let parasitic_pct = (cap_pf - drawn_pf)/drawn_pf*100
echo "drawn_pf = $&drawn_pf"
echo "parasitic_pct = $&parasitic_pct"
.endc
.end
