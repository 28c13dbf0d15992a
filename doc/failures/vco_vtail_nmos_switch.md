# Low mode started 150 ns late at ss_cold after the first enable

At ss_cold, in a run that enables straight into low mode after power-up, the oscillation started about
230 ns after en_a (plain ngspice run, schematic, vco_bias of commit e82ccdb).

Cause: the sample switch between the OTA's output and vtail was an nfet alone. While powered down vtail is
clamped to vdda, and at the enable the nfet, with its source near 0.9 V and 1.7 V on its gate, barely
conducted, so vtail crept down for some 80 ns while the loop had already pulled its own output low. After
fast fell the OTA's 20 uA then slewed about 3 pF of tail gate and hold capacitor at 7 mV/ns.

Fix: a pmos half beside the switch (with its own half-size dummy) and 40 uA in the OTA's tail. Low mode
now starts about 130 ns after en_a at ss_cold in the same run, and high mode about 90 ns after it.
