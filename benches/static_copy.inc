* Static copy of the analog circuit for the settling benches
* The same lna_analog held in each mode by ideal levels gives the small-signal
* S21 that each transient segment must settle to. Its supply is dropped before
* the transient, so it draws nothing then.
vsdd sdd 0 {vdd}
vshi shi 0 {vdd}
vsfast sfast 0 0
vstat ssrc 0 dc 0 ac 1
rstat ssrc sin 50
rsout sout 0 50
xstat sin sout sdd shi sfast sdd 0 lna_analog
