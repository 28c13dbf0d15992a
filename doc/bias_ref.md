# bias_ref

bias_ref is the IP's current reference. It is a constant-gm beta multiplier: an nmos pair M1 and M2 at a
1:8 size ratio, with one res_high_po resistor R under M2, closed by a pmos mirror M3 and M4. The loop settles
where the gm of M1 is set by R alone, so every stage biased from it keeps a roughly constant gm over
temperature and supply, and the current itself rises with temperature to make that happen. A third pmos M5,
a copy of M3, sources the output current iref into the next block's diode-connected nfet. All figures on
this page are from the schematic.

| pin | direction | function |
|---|---|---|
| en | in | 1 (vdda) runs the reference, 0 powers it down. Driven by a kit standard-cell buffer. |
| iref | out | sources about 10 uA at tt into a diode-connected nfet at 0.5 to 0.8 V |
| vdda | supply | 1.7 to 1.9 V |
| vss | ground | |

## Sizes

| device | type | w/l (um) | why |
|---|---|---|---|
| M1 | nfet | 2/1 | unit of the pair. l=1 keeps the gate area on vn small for a fast start-up |
| M2a..M2h | nfet | 8 x 2/1 | K = 8 puts about 0.12 V across R at tt, against about 0.09 V with K = 4, so the pair's offset moves iref less |
| R | res_high_po | 1.41/52 | about 12 kohm, sets 10 uA at tt. iref goes roughly as 1/R^1.5 |
| M3, M4, M5 | pfet | 6/1.5 | the mirror sets most of the mismatch of iref. Larger devices load vp and slow the start-up |
| S1, S1en | nfet | 1/1 | start-up pull-down on vp, gated by en |
| S2 | pfet | 0.42/20 | weak pull-up of the start-up node st, 0.36 to 0.81 uA over the corners |
| S3 | nfet | 2/1 | copy of M1 that pulls st low once the reference runs |
| Pup, Pdn | pfet, nfet | 1/0.5 | power-down clamps of vp to vdda and vn to vss |
| inverter | pfet, nfet | 1/0.5, 0.5/0.5 | makes enb for Pdn |

We tried K = 4 with 4/1 pmos first. It started in 17 ns at ss_cold, but iref had a mismatch of about 8%
sigma at tt (an operating-point deck of 40 copies with the kit's mismatch models). Going to 8/2 pmos brought that to 5% and the start-up to 40 ns. The chosen 6/1.5 pmos with
K = 8 gives 4.2% and 25 ns.

## Start-up and power-down

The beta multiplier also balances at zero current, so a start-up circuit is needed. S3 has the size and
gate of M1 and so sinks about iref when the reference runs, while S2 sources well under 1 uA. Node st
therefore sits below 10 mV while the reference runs and near vdda while it carries no current. With st high,
S1 pulls vp down, the pmos devices turn on and vn rises until S3 takes st low again and S1 turns off. In
steady state the start-up draws only S2's current, and the leakage of S1 into vp is below 1e-6 of iref at
every corner, so it does not move the current.

With en low, Pup holds vp at vdda and Pdn holds vn at vss, which turns off M3, M4 and M5 and the nmos pair,
and S1en opens the start-up path. st is pulled to vdda by S2 during power-down, so S1 is already on when en
rises and each burst restarts from zero bias with the kick ready. When the supply ramps up with en tied
high, st follows the supply through S2 and the same kick starts the reference, which reaches 95% of its
current by about 1.5 V.

## Results

The start-up testbench (benches/startup.sp) holds three copies of the block, each into its own diode load
(nfet w=4 l=1). The first has its supply ramped from 0 V to vdd between 0.1 and 1.1 us with en tied to the
ramped supply. The second has its supply at vdd from the start and en low at the operating point, and en is
raised at 200 ns through a sky130_fd_sc_hd__buf_2 driven by a 100 ps edge. The third runs from its
operating point. iref_ratio is the final current of the first and of the second copy, each over that of
the third, averaged from 2.5 to 3 us. startup_ns runs from en's mid-rail crossing to the last point at
which the second copy's current is more than 5% away from its final value, so an overshoot counts too.

Each corner was run with `signoff sim signoff/lna.toml startup --corner CORNER`, and the other combinations
with `--at temp=T --at vdd=V` on the corner of the same process.

| process | temp (C) | vdd (V) | iref (uA) | startup_ns | iref_ratio (both) |
|---|---|---|---|---|---|
| tt | 27 | 1.8 | 10.05 | 22.6 | 1.000 |
| ss | -40 | 1.7 | 6.94 | 24.5 | 1.000 |
| ss | 85 | 1.7 | 9.46 | 26.1 | 1.000 |
| ff | -40 | 1.9 | 10.23 | 19.0 | 1.000 |
| ss | -40 | 1.9 | 7.14 | 22.6 | 1.000 |
| ss | 85 | 1.9 | 9.69 | 25.2 | 1.000 |
| ff | -40 | 1.7 | 9.92 | 20.3 | 1.000 |
| ff | 85 | 1.9 | 14.27 | 20.9 | 1.000 |
| ff | 85 | 1.7 | 13.88 | 21.2 | 1.000 |
| tt | -40 | 1.7 | 8.11 | 22.5 | 1.000 |
| tt | -40 | 1.9 | 8.35 | 20.7 | 1.000 |
| tt | 85 | 1.7 | 11.17 | 23.8 | 1.000 |
| tt | 85 | 1.9 | 11.46 | 23.2 | 1.000 |

The ss and ff rows use the corner's resistor setting (high for ss, low for ff). iref spans 6.9 to 14.3 uA,
and a 0.2 V step of supply moves it by about 3%. With the kit's mismatch models,
`signoff sim signoff/lna.toml startup --corner tt --samples 30` gave iref of 9.11 to 10.86 uA (sigma
0.43 uA) and a start-up of 22.1 to 24.2 ns. Note that iref_ratio compares two copies that each draw their own
mismatch, so it spreads by about 6% sigma in such a run and only means something without mismatch.

The operating point, headroom and power-down figures come from benches/bias_ref_probe.sp, run in ngspice
with the model sections that signoff writes for each corner (tt at 85 C used the tt sections with the
temperature changed). The power-down current is the average of the supply current from 1 to 2 us of a
transient with en at 0 V, and includes the diode load.

| corner | block current (uA) | S2 (uA) | M2 vds - vdsat (V) | M5 vds - vdsat, iref at 0.8 V (V) | power-down (pA) |
|---|---|---|---|---|---|
| tt | 30.7 | 0.54 | 0.31 | 0.76 | 27 |
| ss_cold | 21.2 | 0.40 | 0.22 | 0.72 | 24 |
| ss_hot | 28.8 | 0.36 | 0.25 | 0.64 | 56 |
| ff_cold | 31.5 | 0.81 | 0.38 | 0.89 | 28 |
| tt, 85 C | 34.5 | 0.53 | 0.32 | 0.72 | 68 |

The block current includes iref itself. The tightest device is M2 at ss_cold, 0.22 V above saturation with
its drain at 0.37 V. iref changes by 0.1% between the diode load (0.74 V) and an output held at 0.8 V.

## Notes

The first start-up circuit took S2's gate from vn to cut its running current. During a supply ramp, vn
creeps up to 0.3 V on leakage, and S2, with only vdd less vn on its gate, then sources no more than S3
leaks, so at ss_cold the reference only
started once the supply reached 1.7 V. S2's gate now sits at vss, which costs 0.4 to 0.8 uA while running
and starts the reference by about 1.5 V.

The start-up time first read 60 to 120 ns. That came from the trapezoidal rule, which leaves a
step-to-step ringing of about 0.5 uA in the sense-source currents long after the nodes have settled.
The testbench now sets `method=gear`, and the nodes themselves settle within 27 ns.

The probe's device parameters use the schematic's instance names, so once the probe is listed as a bench
it needs `--schematic`.
