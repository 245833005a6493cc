* Quorx cascoded PMOS mirror bank
.subckt quorx_mirror VDD VSS VBP RUN VR ICH ISR IB I2 I3 IF IKF IK6 IK5 IK4 IK3 IK2 IK1 IK0

* MASTER INTO VR
xpm1 mm1 VBP VDD VDD sg13_lv_pmos w=8u l=2u    ; unit of 4 uA, long L for matching and rout
xpm2 mm2 VBP VDD VDD sg13_lv_pmos w=8u l=2u    ; unit
xcm1 VR VBM mm1 VDD sg13_lv_pmos w=8u l=0.5u   ; cascode, low V_SG for headroom at VR = 0.4 V
xcm2 VR VBM mm2 VDD sg13_lv_pmos w=8u l=0.5u   ; cascode

* CHARGE SOURCE, p = 2
xpc1 mc1 VBP VDD VDD sg13_lv_pmos w=8u l=2u    ; unit
xpc2 mc2 VBP VDD VDD sg13_lv_pmos w=8u l=2u    ; unit
xcc1 ICH VBC mc1 VDD sg13_lv_pmos w=8u l=0.5u  ; cascode
xcc2 ICH VBC mc2 VDD sg13_lv_pmos w=8u l=0.5u  ; cascode

* SINK REFERENCE COPY
xps1 ms1 VBP VDD VDD sg13_lv_pmos w=8u l=2u    ; unit
xps2 ms2 VBP VDD VDD sg13_lv_pmos w=8u l=2u    ; unit
xcs1 ISR VBC ms1 VDD sg13_lv_pmos w=8u l=0.5u  ; cascode
xcs2 ISR VBC ms2 VDD sg13_lv_pmos w=8u l=0.5u  ; cascode

* I_B INTO THE COMPARATOR (P5)
xpb1 mb1 VBP VDD VDD sg13_lv_pmos w=8u l=2u    ; unit
xcb1 IB VBC mb1 VDD sg13_lv_pmos w=2u l=0.5u   ; narrow cascode, small drain on the fast node

* SECOND AND THIRD STAGE LOADS
xph1 mh1 VBP VDD VDD sg13_lv_pmos w=8u l=2u    ; unit
xch1 I2 VBC mh1 VDD sg13_lv_pmos w=2u l=0.5u   ; narrow cascode, small drain on the fast node
xph2 mh2 VBP VDD VDD sg13_lv_pmos w=8u l=2u    ; unit
xch2 I3 VBC mh2 VDD sg13_lv_pmos w=2u l=0.5u   ; narrow cascode
xph3 mh3 VBP VDD VDD sg13_lv_pmos w=8u l=2u    ; second unit, I3 rises twice as fast to the phase inverter
xch3 I3 VBC mh3 VDD sg13_lv_pmos w=2u l=0.5u   ; narrow cascode

* FLOOR REPLICA CURRENT
xpf1 mf1 VBP VDD VDD sg13_lv_pmos w=2u l=2u    ; quarter unit, 1 uA
xcf1 IF VBC mf1 VDD sg13_lv_pmos w=2u l=0.5u   ; cascode

* k I_B AS A FIXED PART AND SEVEN BINARY BITS (P3)
* The fixed part is 120 LSB and bit i is 2^i LSB, so the window follows 120 + code.
* Every source is built of 0.5u/4u fingers, because narrow devices carry more current
* per width and plain width scaling put the code 63 to 64 carry 7 LSB out. The cascodes scale
* with the bits, so the charge that their drains take at each phase change scales with the code.
xpkf mkf VBP VDD VDD sg13_lv_pmos w=15u l=4u ng=30 ; 120 LSB, thirty fingers
xckf IKF VBC mkf VDD sg13_lv_pmos w=8u l=0.5u      ; cascode
xpk6 mk6 VBP VDD VDD sg13_lv_pmos w=8u l=4u ng=16  ; 64 LSB, sixteen fingers
xck6 IK6 VBC mk6 VDD sg13_lv_pmos w=8u l=0.5u      ; cascode
xpk5 mk5 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=8   ; 32 LSB
xck5 IK5 VBC mk5 VDD sg13_lv_pmos w=4u l=0.5u      ; cascode
xpk4 mk4 VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=4   ; 16 LSB
xck4 IK4 VBC mk4 VDD sg13_lv_pmos w=2u l=0.5u      ; cascode
xpk3 mk3 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=2   ; 8 LSB
xck3 IK3 VBC mk3 VDD sg13_lv_pmos w=1u l=0.5u      ; cascode
xpk2 mk2 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u      ; 4 LSB, one finger
xck2 IK2 VBC mk2 VDD sg13_lv_pmos w=0.5u l=0.5u    ; cascode
xpk1a mk1a VBP VDD VDD sg13_lv_pmos w=0.5u l=4u    ; 2 LSB, two fingers in series
xpk1b mk1 VBP mk1a VDD sg13_lv_pmos w=0.5u l=4u    ; second of the pair
xck1 IK1 VBC mk1 VDD sg13_lv_pmos w=0.25u l=0.5u   ; cascode, drain scaled with the bit
xpk0a mk0a VBP VDD VDD sg13_lv_pmos w=0.5u l=4u    ; 1 LSB, four fingers in series
xpk0b mk0b VBP mk0a VDD sg13_lv_pmos w=0.5u l=4u   ; series
xpk0c mk0c VBP mk0b VDD sg13_lv_pmos w=0.5u l=4u   ; series
xpk0d mk0 VBP mk0c VDD sg13_lv_pmos w=0.5u l=4u    ; series
xck0 IK0 VBC mk0 VDD sg13_lv_pmos w=0.15u l=0.5u   ; cascode, drain scaled with the bit

* CASCODE BIAS
* The bias branch is not cascoded by VBC, because VBC sits at VDD until this branch pulls it down.
xpg1 mg1 VBP VDD VDD sg13_lv_pmos w=4u l=2u    ; half unit, 2 uA is enough for VBC
xng1 ng1 RUN mg1 VSS sg13_lv_nmos w=1u l=0.13u ; stops the branch while RUN is low
xnd1 ng1 ng1 VSS VSS sg13_lv_nmos w=2u l=4u    ; diode, long L
xns1 VBC ng1 VSS VSS sg13_lv_nmos w=2u l=4u    ; pulls 2 uA out of the VBC diode
xpd1 VBC VBC VDD VDD sg13_lv_pmos w=1u l=3u    ; narrow diode, unit V_SD near 0.25 V
xpr1 VBC RUN VDD VDD sg13_lv_pmos w=1u l=0.13u ; holds the cascodes off while RUN is low
xcd1 VBC VDD cap_cmim w=18u l=18u              ; 0.5 pF holds VBC against the steering kicks, and slows its fall at start

* MASTER CASCODE BIAS
* The master's cascodes take their own copy of VBC on a small node, so the master conducts within
* tens of nanoseconds of RUN and the converter regulates VR from the start. The other cascodes
* follow VBC on its 0.5 pF, and the amplifier holds VBP against their turn-on instead of winding up.
xnsm VBM ng1 VSS VSS sg13_lv_nmos w=2u l=4u    ; 2 uA, same as the VBC sink
xpdm VBM VBM VDD VDD sg13_lv_pmos w=1u l=3u    ; same diode as VBC, so the master sees the copies' V_DS
xprm VBM RUN VDD VDD sg13_lv_pmos w=1u l=0.13u ; holds the master's cascodes off while RUN is low

* DUMMIES
* The unit row and the P3 array each end in a dummy tied to VDD, so every active device has a
* device beside it. LVS drops them as shorted devices.
xdm1 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u    ; dummy unit, left end of the unit row
xdm2 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u    ; dummy unit, right end
xdk1 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=4u  ; dummy finger, first end of the P3 array
xdk2 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=4u  ; dummy finger, second end
.ends quorx_mirror
