# Cascode bias bounced 0.1 V at every trip

VBC, the cascode gate line of the bank, is a 2 uA diode node. In the first core runs it moved between 0.43 and 0.52 V once per period.

Cause: the charge and P3 steering pairs swing the cascode drains by several hundred millivolts at each trip, and the cascodes' gate-drain capacitance couples that into VBC.

Fix: a 0.5 pF MIM from VBC to VDD. The osc bench now reads a VBP ripple of 5 mV at tt.
