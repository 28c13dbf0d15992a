* One enable held through a whole receive burst of t0, read in windows of 100 ns
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/vco_analog.spice
.include $ROOT/benches/vco_drive.inc
.include $ROOT/benches/vco_loads.inc
.csparam t0={t0}

* Tight tolerances: vtail floats once the window has shut, and each step's
* Newton residual on it adds up over the burst. With reltol at 3e-3, or with
* Gear, the held node walked by 0.1 to 4 mV/us depending on the step, and at
* ss_cold under Gear it ran 0.7 V down within the burst. These settings left
* under 0.01 mV/us over the first 6 us at ss_cold and ss_hot, for some three
* times the CPU. The windows are compared with each other, and the band and
* the LO stay the tune decks' figures.
.option klu reltol=3e-4 abstol=1e-15 vntol=1e-9

* Supplies, from zero as in the other VCO decks
.func vstep(t0) {0.5 + 0.5 * tanh((time - t0) / 0.3n)}
bvdda vdda 0 v = {vdd} * vstep(2n)
bvddb vddb 0 v = {vdd} * vstep(2n)
bvddd vddd 0 v = {vddd} * vstep(2n)

* One enable at 10 ns, with fast for two clk periods
ben ens 0 v = {vddd} * rising(10n)
bhi his 0 v = {vddd * mode_high} * rising(10n)
bfast fss 0 v = {vddd} * (rising(10n) - rising(72.5n))
vtune vtune_src 0 0.9
rvt vtune_src vtune 100
cvt vtune 0 20p

xdut vtune en_a hi_a fast lo_p lo_n vdda vddb 0 vco_analog

.control
set wr_vecnames
set wr_singlescale
save lo_p lo_n xdut.vo_p xdut.vo_n xdut.vtail bvdda#branch
* 40 ps, ten points a period, as in the current deck
tran 40p $&t0 0 40p uic

* A window every 5 us from 1 us, and the last one ending with the burst. Each
* goes to a file of its own, since the whole run is too large to write.
let start = 1u
let last = t0 - 100n
let count = 0
while start <= last
  let first = mean(time lt start) * length(time)
  let final = mean(time lt start + 100n) * length(time) - 1
  set index = $&count
  setplot new
  let time = tran1.time[tran1.first,tran1.final]
  let lo_p = tran1.lo_p[tran1.first,tran1.final]
  let lo_n = tran1.lo_n[tran1.first,tran1.final]
  let vo_p = tran1.xdut.vo_p[tran1.first,tran1.final]
  let vo_n = tran1.xdut.vo_n[tran1.first,tran1.final]
  let vtail = tran1.xdut.vtail[tran1.first,tran1.final]
  let idda = tran1.bvdda#branch[tran1.first,tran1.final]
  setscale time
  wrdata window$index lo_p lo_n vo_p vo_n vtail idda
  destroy
  setplot tran1
  let count = count + 1
  if start < last
    let start = start + 5u
    if start > last
      let start = last
    end
  else
    let start = last + 1
  end
end
echo "windows = $&count"
.endc
