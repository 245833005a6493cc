quorx_div divide-by-two and enable testbench

.param tper=31.25n
.param tfirst=10n
.csparam half={vdd/2}
.csparam period={tper}
.csparam stop_high_at={tfirst+29*tper+1.5n}
.csparam stop_low_at={tfirst+53*tper+15n}
.csparam start_first={tfirst+2.5*tper}
.csparam start_second={tfirst+31.5*tper}
.csparam meas_from={tfirst+18.5*tper}
.option num_threads=1

* The default truncation tolerance moves the TRIG to CLK delays by about 25 ps.
.option trtol=1

* SUPPLY
vsupply vdd 0 {vdd}
vsense vdd vdd_div 0

* CORE TRIGGER
* TRIG rises at tfirst + k*tper. EN rises after edge 2, and CLK first rises on edge 19, after
* the sixteen-period start delay and the toggle flop. After the restart it first rises on edge 48.
vtrig_source trig_source 0 pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {tper/2-0.2n} {tper})
xtrig1_n trig_mid trig_source 0 0 sg13_lv_nmos w=0.74u l=0.13u
xtrig1_p trig_mid trig_source vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xtrig2_n trig trig_mid 0 0 sg13_lv_nmos w=0.74u l=0.13u
xtrig2_p trig trig_mid vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* ENABLE
* First stop 1.5 ns after the TRIG edge that raises CLK, second in the middle of a low phase.
venable en_source 0 pwl(0 0
+ {tfirst+2.5*tper} 0 {tfirst+2.5*tper+0.2n} {vdd}
+ {tfirst+29*tper+1.5n} {vdd} {tfirst+29*tper+1.7n} 0
+ {tfirst+31.5*tper} 0 {tfirst+31.5*tper+0.2n} {vdd}
+ {tfirst+53*tper+15n} {vdd} {tfirst+53*tper+15.2n} 0)
renable en_source en 1k

* DIVIDER
xdiv vdd_div 0 trig en clk run runb quorx_div

* LOADS
xbuf clk_tree clk vdd 0 sg13g2_buf_8
cclk clk 0 50f

* RUN AND RUNB LOADS
* The gates that RUN and RUNB drive in the other blocks, with their channels on the rail they switch to.
xrun_ota_n 0 run 0 0 sg13_lv_nmos w=4u l=0.13u
xrun_ota_p vdd run vdd vdd sg13_lv_pmos w=1u l=0.13u
xrun_mirror_n 0 run 0 0 sg13_lv_nmos w=1u l=0.13u
xrun_mirror_p1 vdd run vdd vdd sg13_lv_pmos w=1u l=0.13u
xrun_mirror_p2 vdd run vdd vdd sg13_lv_pmos w=1u l=0.13u
xrun_trig_p vdd run vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrunb_ota_p1 vdd runb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrunb_ota_p2 vdd runb vdd vdd sg13_lv_pmos w=2u l=0.13u
xrunb_ota_n 0 runb 0 0 sg13_lv_nmos w=1u l=0.13u
xrunb_tcap_n 0 runb 0 0 sg13_lv_nmos w=1u l=0.13u
xrunb_trig_n 0 runb 0 0 sg13_lv_nmos w=2.5u l=0.13u
xrunb_trig_p vdd runb vdd vdd sg13_lv_pmos w=0.5u l=40u
crun run 0 20f
crunb runb 0 30f

.control
tran 10p 1.9u 0 0.5n
let tstop = 1.9u

* Intermediate measures are sent to /dev/null so that only the figures are printed.

* PULSE COUNT
let clk_high = v(clk) gt half
let last = length(clk_high) - 1
let before = last - 1
let clk_next = clk_high[1,last]
let clk_this = clk_high[0,before]
let step = clk_next - clk_this
let rising = step gt 0
let falling = step lt 0
let rises = mean(rising) * length(rising)
let falls = mean(falling) * length(falling)
let paired = falls - clk_high[0]

* DELAY AND DUTY
meas tran clk_up when v(clk)=$&half rise=1 td=$&meas_from > /dev/null
let trig_from = clk_up - 5n
meas tran trig_up when v(trig)=$&half rise=1 td=$&trig_from > /dev/null
meas tran clk_down when v(clk)=$&half fall=1 td=$&clk_up > /dev/null
let trig_from = clk_down - 5n
meas tran trig_down when v(trig)=$&half rise=1 td=$&trig_from > /dev/null
let delay_rise = clk_up - trig_up
let delay_fall = clk_down - trig_down
meas tran duty_start when v(clk)=$&half rise=1 td=$&meas_from > /dev/null
meas tran duty_end when v(clk)=$&half rise=5 td=$&meas_from > /dev/null
let duty_high = 0
let index = 1
while index le 4
  meas tran duty_up when v(clk)=$&half rise=$&index td=$&meas_from > /dev/null
  meas tran duty_down when v(clk)=$&half fall=1 td=$&duty_up > /dev/null
  let duty_high = duty_high + duty_down - duty_up
  let index = index + 1
end
let div_duty_pct = 100 * duty_high / (duty_end - duty_start)
let div_delay_rise_ns = delay_rise * 1e9
let div_delay_fall_ns = delay_fall * 1e9
let div_skew_ns = abs(delay_rise - delay_fall) * 1e9

* SHORTEST HIGH PULSE
let shortest = tstop
let index = 1
while index le rises
  meas tran pulse_up when v(clk)=$&half rise=$&index > /dev/null
  if index le paired
    meas tran pulse_down when v(clk)=$&half fall=1 td=$&pulse_up > /dev/null
  else
    let pulse_down = tstop
  end
  let width = pulse_down - pulse_up
  if width lt shortest
    let shortest = width
  end
  let index = index + 1
end
let div_min_high_ns = shortest * 1e9
let last_pulse_pct = 100 * shortest / period

* STOP
meas tran run_low_high when v(run)=$&half fall=1 td=$&stop_high_at > /dev/null
meas tran run_low_low when v(run)=$&half fall=1 td=$&stop_low_at > /dev/null
let run_low_ns = run_low_high - stop_high_at
if run_low_low - stop_low_at gt run_low_ns
  let run_low_ns = run_low_low - stop_low_at
end
let run_low_ns = run_low_ns * 1e9
let dip_first_from = start_first + 2n
let dip_first_to = run_low_high - 1n
let dip_second_from = start_second + 2n
let dip_second_to = run_low_low - 1n
let idle_first_to = start_second + period
meas tran run_dip_first min v(run) from=$&dip_first_from to=$&dip_first_to > /dev/null
meas tran run_dip_second min v(run) from=$&dip_second_from to=$&dip_second_to > /dev/null
let run_min_pct = 50 * run_dip_first / half
if run_dip_second lt run_dip_first
  let run_min_pct = 50 * run_dip_second / half
end
meas tran clk_idle_first max v(clk) from=$&run_low_high to=$&idle_first_to > /dev/null
meas tran clk_idle_second max v(clk) from=$&run_low_low to=$&tstop > /dev/null
let clk_idle_pct = 50 * clk_idle_first / half
if clk_idle_second gt clk_idle_first
  let clk_idle_pct = 50 * clk_idle_second / half
end
let clk_end = v(clk)[last]
let clk_stuck = clk_end gt 0.2 * half
let div_pulses = rises

* SUPPLY CURRENT
meas tran supply_charge integ i(vsense) from=$&duty_start to=$&duty_end > /dev/null
let div_idd_ua = 1e6 * supply_charge / (duty_end - duty_start)

echo "div_duty_pct = $&div_duty_pct"
echo "div_delay_rise_ns = $&div_delay_rise_ns"
echo "div_delay_fall_ns = $&div_delay_fall_ns"
echo "div_skew_ns = $&div_skew_ns"
echo "div_min_high_ns = $&div_min_high_ns"
echo "last_pulse_pct = $&last_pulse_pct"
echo "clk_stuck = $&clk_stuck"
echo "run_low_ns = $&run_low_ns"
echo "run_min_pct = $&run_min_pct"
echo "clk_idle_pct = $&clk_idle_pct"
echo "div_pulses = $&div_pulses"
echo "div_idd_ua = $&div_idd_ua"
.endc

.end
