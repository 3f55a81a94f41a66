# Comparator decisions set by the clock edge

## Seen
In the whole chip at tt, 27 C, the search went to code 63 in both passes with
cal_fail set. At each strobe the hold voltage was about +40 to +70 mV, yet the
comparator's output stayed low in pass A and high in pass B. The same cell
decided correctly on its own bench and in a replay of the recorded inputs and
strobe.

## Cause
The StrongARM tail (W=4 L=0.15) emptied both integration nodes within about
0.1 ns of the 0.3 ns strobe edge. The input pair had almost no time to
integrate, so the clock feed-through and the state left by earlier cycles
decided the race rather than the input.

## Fix
The tail was made W=1 L=0.5. In the chip at tt the decisions at the first three
strobes then followed the hold voltage (+39, -13 and +14 mV).
