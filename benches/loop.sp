Quorx converter loop gain by double injection at VBP, trim codes 0 and 127
.option num_threads=1

* SUPPLY, ENABLE AND TRIM LEVELS
vdd vdd 0 {vdd}
vrun run 0 {vdd}
vrunb runb 0 0
vref vref_src 0 {vref}
vhi trim_hi 0 {vdd}
vlo trim_lo 0 0

* INJECTION
* Each code has two copies of the converter and its bank at the same operating point. The
* voltage copy has a source in series between the amplifier's output and the bank, the current
* copy a current into the joined node between two sensing sources, so both sides of the break
* keep their real load and loop_post.py combines the two ratios into the loop gain.
vinj_v0 bank_v0 ota_v0 dc 0 ac 1
vdrive_i0 ota_i0 node_i0 dc 0
iinj_i0 0 node_i0 dc 0 ac 1
vload_i0 node_i0 bank_i0 dc 0
vinj_v127 bank_v127 ota_v127 dc 0 ac 1
vdrive_i127 ota_i127 node_i127 dc 0
iinj_i127 0 node_i127 dc 0 ac 1
vload_i127 node_i127 bank_i127 dc 0

* CODE 0, VOLTAGE INJECTION
rref_v0 vref_src vref_v0 10k
cref_v0 vref_v0 0 1p
rcode_v0 trim_lo code_v0 1k
xvi_v0 vdd 0 vref_v0 run runb code_v0 code_v0 code_v0 code_v0 code_v0 code_v0 code_v0 vr_v0 ota_v0 quorx_vi
xbank_v0 vdd 0 bank_v0 run vr_v0 ich_v0 isr_v0 ib_v0 i2_v0 i3_v0 if_v0 ikf_v0 ik6_v0 ik5_v0 ik4_v0 ik3_v0 ik2_v0 ik1_v0 ik0_v0 quorx_mirror
vich_v0 ich_v0 0 0.5
xsink_v0 isr_v0 isr_v0 0 0 sg13_lv_nmos w=2u l=4u
vib_v0 ib_v0 0 0.35
vi2_v0 i2_v0 0 0.6
vi3_v0 i3_v0 0 0.6
vif_v0 if_v0 0 0.5
vikf_v0 ikf_v0 0 0.2
vik6_v0 ik6_v0 0 0.2
vik5_v0 ik5_v0 0 0.2
vik4_v0 ik4_v0 0 0.2
vik3_v0 ik3_v0 0 0.2
vik2_v0 ik2_v0 0 0.2
vik1_v0 ik1_v0 0 0.2
vik0_v0 ik0_v0 0 0.2

* CODE 0, CURRENT INJECTION
rref_i0 vref_src vref_i0 10k
cref_i0 vref_i0 0 1p
rcode_i0 trim_lo code_i0 1k
xvi_i0 vdd 0 vref_i0 run runb code_i0 code_i0 code_i0 code_i0 code_i0 code_i0 code_i0 vr_i0 ota_i0 quorx_vi
xbank_i0 vdd 0 bank_i0 run vr_i0 ich_i0 isr_i0 ib_i0 i2_i0 i3_i0 if_i0 ikf_i0 ik6_i0 ik5_i0 ik4_i0 ik3_i0 ik2_i0 ik1_i0 ik0_i0 quorx_mirror
vich_i0 ich_i0 0 0.5
xsink_i0 isr_i0 isr_i0 0 0 sg13_lv_nmos w=2u l=4u
vib_i0 ib_i0 0 0.35
vi2_i0 i2_i0 0 0.6
vi3_i0 i3_i0 0 0.6
vif_i0 if_i0 0 0.5
vikf_i0 ikf_i0 0 0.2
vik6_i0 ik6_i0 0 0.2
vik5_i0 ik5_i0 0 0.2
vik4_i0 ik4_i0 0 0.2
vik3_i0 ik3_i0 0 0.2
vik2_i0 ik2_i0 0 0.2
vik1_i0 ik1_i0 0 0.2
vik0_i0 ik0_i0 0 0.2

* CODE 127, VOLTAGE INJECTION
rref_v127 vref_src vref_v127 10k
cref_v127 vref_v127 0 1p
rcode_v127 trim_hi code_v127 1k
xvi_v127 vdd 0 vref_v127 run runb code_v127 code_v127 code_v127 code_v127 code_v127 code_v127 code_v127 vr_v127 ota_v127 quorx_vi
xbank_v127 vdd 0 bank_v127 run vr_v127 ich_v127 isr_v127 ib_v127 i2_v127 i3_v127 if_v127 ikf_v127 ik6_v127 ik5_v127 ik4_v127 ik3_v127 ik2_v127 ik1_v127 ik0_v127 quorx_mirror
vich_v127 ich_v127 0 0.5
xsink_v127 isr_v127 isr_v127 0 0 sg13_lv_nmos w=2u l=4u
vib_v127 ib_v127 0 0.35
vi2_v127 i2_v127 0 0.6
vi3_v127 i3_v127 0 0.6
vif_v127 if_v127 0 0.5
vikf_v127 ikf_v127 0 0.2
vik6_v127 ik6_v127 0 0.2
vik5_v127 ik5_v127 0 0.2
vik4_v127 ik4_v127 0 0.2
vik3_v127 ik3_v127 0 0.2
vik2_v127 ik2_v127 0 0.2
vik1_v127 ik1_v127 0 0.2
vik0_v127 ik0_v127 0 0.2

* CODE 127, CURRENT INJECTION
rref_i127 vref_src vref_i127 10k
cref_i127 vref_i127 0 1p
rcode_i127 trim_hi code_i127 1k
xvi_i127 vdd 0 vref_i127 run runb code_i127 code_i127 code_i127 code_i127 code_i127 code_i127 code_i127 vr_i127 ota_i127 quorx_vi
xbank_i127 vdd 0 bank_i127 run vr_i127 ich_i127 isr_i127 ib_i127 i2_i127 i3_i127 if_i127 ikf_i127 ik6_i127 ik5_i127 ik4_i127 ik3_i127 ik2_i127 ik1_i127 ik0_i127 quorx_mirror
vich_i127 ich_i127 0 0.5
xsink_i127 isr_i127 isr_i127 0 0 sg13_lv_nmos w=2u l=4u
vib_i127 ib_i127 0 0.35
vi2_i127 i2_i127 0 0.6
vi3_i127 i3_i127 0 0.6
vif_i127 if_i127 0 0.5
vikf_i127 ikf_i127 0 0.2
vik6_i127 ik6_i127 0 0.2
vik5_i127 ik5_i127 0 0.2
vik4_i127 ik4_i127 0 0.2
vik3_i127 ik3_i127 0 0.2
vik2_i127 ik2_i127 0 0.2
vik1_i127 ik1_i127 0 0.2
vik0_i127 ik0_i127 0 0.2

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1 1g

* INJECTION RATIOS
* Tv is the amplifier side's voltage over the bank side's, Ti the current out of the amplifier
* over the current into the bank, both negated, so each is large and positive at DC.
let tv0 = -v(ota_v0)/v(bank_v0)
let ti0 = -i(vdrive_i0)/i(vload_i0)
let tv127 = -v(ota_v127)/v(bank_v127)
let ti127 = -i(vdrive_i127)/i(vload_i127)
wrdata loop.txt tv0 ti0 tv127 ti127
.endc
.end
