# DC transfer, attempt 2: replica subtraction

## What changed

In a scratch copy we replaced the subtraction of IDIV2 from the output mirror with a copy of the
V2 stack. S2 drained from a half-width replica of the summing diode, so it saw M2's drain at zero
input. A copy of S1 in foyrms_v2gen held V2 where the stack carried the turnaround's current, and
two units of S1 under a cascode of two units of S2 sank twice the stack current from the
remainder node. M3's cascode was made twice as wide to trim the top of the range at fast_hot.

## Run and figures

sqdiv_dc at the three corners and headroom at slow_cold, schematic, in the scratch copy. The
zero-input output fell to 0.2 to 8 nA at a 2 uA divisor across the corners, and the worst DC
transfer error to 3.7% of full scale (slow_cold, 10 uA divisor). The record of that run keeps the
worst figure only, not each corner's.

The headroom bench read -83 mV on the subtraction cascode at 2.7 V, slow, -40 C. That cascode
needs its drain at least MID + 0.40 V + 0.15 V, about 1.73 V, while the summing mirror's cascode
allows the remainder node at most about 2.12 V, and the node swings 0.46 V over a 40 uA rms
period. A narrower follower moved the window but not the swing. With its bulk on VSS the cascode
reached 150 mV, but the zero-input output rose to 29 to 50 nA at 10 and 20 uA. The wider M3C left
M3C at 127 mV.

## Kept

No. The cascode it adds cannot keep the headroom row's 150 mV, and the row still missed 2%.
