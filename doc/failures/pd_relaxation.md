# Power-down current read 0.6 uA

The first power-down bench measured both rails from 600 to 1000 ns of one transient and read 0.60 to
0.69 uA at 85 C at every process corner (`signoff sim signoff/lna.toml pd`, schematic), while an
operating point of the analog blocks with en_a low drew 3 nA.

Cause: the bench measured too early. The follower's output node sits on Cout (8 pF) and has no DC path
once the sink is off, so it creeps up through the follower's subthreshold current for microseconds after
the bias turns off. A longer run showed the rail current falling through 1.4 uA (0.3 to 0.6 us), 0.16 uA
(2 to 3 us) and 22 nA (15 to 20 us).

Fix: pd now measures the logic's clocked current in a first run with clk running, then stops clk and
measures both rails from 15 to 20 us of a second run. It reads 3 to 10 nA at 85 C.
