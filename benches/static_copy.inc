* Static reference for the settling benches
* For the ac runs the deck holds the DUT's own en_a and hi_a at vddd through
* 10 mohm, over the logic's output buffers. That gives the small-signal S21
* that each transient segment must settle to. The deck opens both links
* (1e12 ohm) before the transient. A separate copy of lna_analog gave the same
* S21 but took nearly a fifth of every transient's run time.
vhold hold 0 {vddd}
rhold_en hold xdut.en_a 0.01
rhold_hi hold xdut.hi_a 0.01
