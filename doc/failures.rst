Design failures
===============

Each failure met while the macro was designed is kept here with its cause and its fix. The runs named
are schematic runs at the corner given.

Input pair out of headroom at slow_cold
---------------------------------------

The first cut had a pair of 50/2 um devices a side and a tail of W/L = 4 from vbp. At slow_cold (ss,
1.62 V, 0 C) with the input at 0.9 V, the pair needed a VSG of 0.65 V and its common source sat at
1.545 V, leaving the tail 75 mV. The tail fell into triode, each pair device carried 40% of its current
and the unity-gain bandwidth fell to 5.1 MHz.

The pair is now W/L = 133 a side (eight fingers of 25/1.5 um), which holds VSG near 0.55 V there, and
every PMOS current source on vbp is a unit of W/L = 32 (48/1.5 um), whose Vdsat is about 0.1 V. The tail
carries one unit (10 uA).

Open-loop gain short of the budget
----------------------------------

With the pair at L = 1 the first stage's gain was 42 and the second stage's 42, which gave 64.7 dB at
every corner. The pair's output conductance dominated the first stage and M7's the second.

The pair went to L = 1.5 and half the tail current, which raised the first stage to 58. M6 went from
gm/Id = 10 to gm/Id = 15 (fingers of 3.6/1 um in place of 1.2/1 um), which raises gm6 at the same
current and conductance. The loop gain is now above 71 dB at tt, slow_cold and fast_hot. The lower
VGS6 also helps the Rz gate stack at slow_cold.

Flicker noise of the mirror
---------------------------

At tt the input noise at 1 kHz was 368 nV/rtHz, and 288 nV/rtHz after the pair grew. Each mirror
device gives more than the whole pair, because nfet_01v8 has a large flicker coefficient and the mirror
is 4 um2 a side. Its area is bounded by its pole, which sits near 4 GB already. The noise row is a
stretch row, and the figure is recorded as measured.
