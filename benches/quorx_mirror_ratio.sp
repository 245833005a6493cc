Quorx mirror bank output ratios at code 64, biased by the converter, outputs into their next stages
.include $ROOT/ip/quorx_ota.sp
.include $ROOT/ip/quorx_vi.sp

* SOURCES
* The supply, the reference and the code bits ramp up together from zero, and RUN rises once
* they have settled, so the bank reaches its working state as on the chip.
vdd vdd 0 pwl(0 0 1u {vdd})
vref_src vref_drive 0 pwl(0 0 1u {vref})
rref vref_drive vref 10k
cref vref 0 1p
vrun run 0 pwl(0 0 2u 0 2.0002u {vdd})
vrunb runb 0 pwl(0 0 1u {vdd} 2u {vdd} 2.0002u 0)

* CODE 64
vtrim6 trim6_drive 0 pwl(0 0 1u {vdd})
vtrim5 trim5_drive 0 0
vtrim4 trim4_drive 0 0
vtrim3 trim3_drive 0 0
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
rtrim6 trim6_drive trim6 1k
rtrim5 trim5_drive trim5 1k
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* CONVERTER AND BANK
xvi vdd 0 vref run runb trim6 trim5 trim4 trim3 trim2 trim1 trim0 vr vbp quorx_vi
vmaster vr_bank vr 0
xdut vdd 0 vbp run vr_bank ich isr ib i2 i3 if ikf ik6 ik5 ik4 ik3 ik2 ik1 ik0 quorx_mirror

* NEXT STAGES
* Each output goes through a 0 V ammeter into a copy of the device that takes it in the core.
vich ich ich_node 0
vwindow ich_node 0 0.36                                ; middle of the 0.315 to 0.408 V window at tt
visr isr isr_node 0
xsink isr_node isr_node 0 0 sg13_lv_nmos w=2u l=4u     ; sink diode of quorx_tcap
vib ib ib_node 0
xclamp ib_node ib_node 0 0 sg13_lv_nmos w=0.5u l=0.13u ; clamp diode of quorx_trig
vi2 i2 i2_node 0
vi2_trip i2_node 0 {vdd/2}                             ; second stage at its trip point
vi3 i3 i3_node 0
vi3_trip i3_node 0 {vdd/2}                             ; phase inverter at its trip point
vif if if_node 0
xfloor if_node if_node floor_node 0 sg13_lv_nmos w=1u l=0.5u ; floor replica of quorx_trig
xfloor1 floor_node floor_node 0 0 sg13_lv_nmos w=1u l=0.5u
xfloor2 floor_node floor_node 0 0 sg13_lv_nmos w=1u l=0.5u
xfloor3 floor_node floor_node 0 0 sg13_lv_nmos w=1u l=0.5u
xfloor4 floor_node floor_node 0 0 sg13_lv_nmos w=1u l=0.5u
xfloor5 floor_node floor_node 0 0 sg13_lv_nmos w=1u l=0.5u
xfloor6 floor_node floor_node 0 0 sg13_lv_nmos w=1u l=0.5u
xfloor7 floor_node floor_node 0 0 sg13_lv_nmos w=1u l=0.5u
xfloor8 floor_node floor_node 0 0 sg13_lv_nmos w=1u l=0.5u

* P3 INTO THE DUMP DIODE
vikf ikf dump 0
vik6 ik6 dump 0
vik5 ik5 dump 0
vik4 ik4 dump 0
vik3 ik3 dump 0
vik2 ik2 dump 0
vik1 ik1 dump 0
vik0 ik0 dump 0
xdump1 dump dump 0 0 sg13_lv_nmos w=10u l=0.5u
xdump2 dump dump 0 0 sg13_lv_nmos w=10u l=0.5u

.save i(vmaster) i(vich) i(visr) i(vib) i(vi2) i(vi3) i(vif) i(vikf) i(vik6) i(vik5) i(vik4) i(vik3) i(vik2) i(vik1) i(vik0) v(vr) v(vref)
.control
* The operating point with the bank running did not converge at the fast corner, so the
* currents are read at the end of a power-up transient, and twice to show that they have settled.
tran 5n 12u

* DESIGNED RATIOS
* The master is two 8u/2u units (W/L 8). A P3 finger of 0.5u/4u is W/L 0.125, so 1/64 of the
* master, and the series pairs and quads of bits 1 and 0 are a half and a quarter finger.
let ratio_ich = 1.0
let ratio_isr = 1.0
let ratio_ib = 0.5
let ratio_i2 = 0.5
let ratio_i3 = 1.0
let ratio_if = 0.125
let ratio_ikf = 30/64
let ratio_ik6 = 16/64
let ratio_ik5 = 8/64
let ratio_ik4 = 4/64
let ratio_ik3 = 2/64
let ratio_ik2 = 1/64
let ratio_ik1 = 0.5/64
let ratio_ik0 = 0.25/64

* CURRENTS
meas tran early_master find i(vmaster) at=10u
meas tran imaster find i(vmaster) at=12u
meas tran vr_end find v(vr) at=12u
meas tran vref_end find v(vref) at=12u
let lowest = imaster
let drift = abs(imaster - early_master)/imaster
let worst = 0
foreach out ich isr ib i2 i3 if ikf ik6 ik5 ik4 ik3 ik2 ik1 ik0
  meas tran early_$out find i(v$out) at=10u
  meas tran late_$out find i(v$out) at=12u
  let current = late_$out
  if current < lowest
    let lowest = current
  end
  if abs(current - early_$out) > drift*abs(current)
    let drift = abs(current - early_$out)/abs(current)
  end
  let error = 100*(current/(imaster*ratio_$out) - 1)
  echo "error_pct_$out = $&error"
  if abs(error) > worst
    let worst = abs(error)
  end
end

* WORKING STATE
* The figure is printed only with VR on VREF, every output sourcing and every current within
* 0.01% of its value 2 us earlier.
let master_ua = 1e6*imaster
let vr_offset_mv = 1000*(vr_end - vref_end)
let drift_pct = 100*drift
echo "master_ua = $&master_ua"
echo "vr_offset_mv = $&vr_offset_mv"
echo "drift_pct = $&drift_pct"
* TRIM CARRIES
* The fixed part is 120 LSB. At the carry into bit b the window must grow by one LSB, so the
* error there is bit b less every bit below it, less one LSB, in LSB.
let lsb = late_ikf/120
let below = late_ik0
let carry = 0
let index = 1
foreach out ik1 ik2 ik3 ik4 ik5 ik6
  let step_error = abs((late_$out - below)/lsb - 1)
  echo "carry_error_lsb_$out = $&step_error"
  if step_error > carry
    let carry = step_error
  end
  let below = below + late_$out
end
echo "ratio_error_pct = $&worst"
if lowest > 0 & abs(vr_offset_mv) < 10 & drift < 1e-4
  echo "carry_error_lsb = $&carry"
else
  echo "mirror: not in a settled working state (lowest current $&lowest A, VR off VREF by $&vr_offset_mv mV, drift $&drift_pct %)"
end
.endc
.end
