# The first clock periods were up to 13% short

From EN at tt, code 64, the first CLK half-periods were 11% short of the settled ones and the period overshot by 2.2% near 0.4 us. After a supply ramp they were 35% short.

Cause: the converter, not the trigger. While RUN is low the cascode bias VBC is held at VDD and every bank output is off, VBP is parked on the amplifier's bias diode, and the amplifier's inner nodes are parked on replicas. After RUN the amplifier saw VR at ground while VBC was still slewing down on its 0.5 pF (about 0.3 us), so it wound VBP down. Once the cascodes conducted, the bank ran up to 60% high (VR reached 0.63 V at tt), and the amplifier slewed back over 0.3 us. The parked VBP is itself off its working value by +17 mV at slow and -29 mV at fast, because the bias diode's current follows (VDD - V_SG)/R and the master's follows VREF/R.

Attempts, each run with `signoff sim ... osc` at tt, slow and fast from a probe copy of the deck:
1. VBC sink doubled and its MIM halved, so VBC settles in 0.1 us. VR then overshot to 0.64 V, because the amplifier still wound up.
2. The amplifier released only once VBC had settled (a detector on a copy of the VBC diode) with VBP held by a diode 27 times stronger meanwhile. The winding stopped, but at slow and fast the park error then started the bank 30 to 40% off, and the amplifier took more than 1 us to recover.
3. The master's cascode used as a switch, so the master conducts at once. Rejected: the master's V_DS then rises to VDD - VR, and the bank runs 15% off its working ratio.
4. The amplifier's parked second-stage input moved to the driver's current density, and separately the first stage's mirror node parked too. Both made the start from the DC state worse at slow, although the second one helped after a supply ramp.

Fix:
- The master's cascodes take their own bias VBM, a copy of the VBC diode and sink on a small node, so the master conducts within about 20 ns of RUN and the converter regulates VR while the other cascodes come on with VBC. It costs 2 uA.
- CLK is held for sixteen core periods after RUN, first by a shift of RUN through fifteen flops on TRIG and now by a four-bit counter (doc/notes/start-delay-counter.md), so the first CLK edge comes after the converter has corrected the park error. The delay's clock stops once it has passed.

From EN (osc bench, schematic trigger) the shortest period was then 99.2%, 98.3% and 98.7% of the settled one at tt, slow and fast, and every period was within 0.5% from 0.60, 0.74 and 0.74 us. After a supply ramp with EN low for only 1 us, VBP is parked further off, because the bias diode has not yet charged the bank's gates and Cc. The recovery is then slower, which the powerup bench shows.
