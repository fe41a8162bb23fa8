corner frequency at a code applied through the pin code
.include spice/rb_core.spice
.include spice/rb_biquad.spice
.include benches/supplies.spice
.include benches/fixture.spice
.include benches/core.spice
.options method=gear reltol=1e-4

vsp sp 0 dc 1.65 ac 0.5
vsn sn 0 dc 1.65 ac 0.5 180

.control
op
foreach gm 1 2 3 4
  let derr_p_mv = (v(xdut.xfilt.xgm{$gm}.xgm.drainp) - v(xdut.vtune))*1e3
  let derr_n_mv = (v(xdut.xfilt.xgm{$gm}.xgm.drainn) - v(xdut.vtune))*1e3
  echo "fig drain_error_{$gm}p_mv = $&derr_p_mv"
  echo "fig drain_error_{$gm}n_mv = $&derr_n_mv"
end
ac dec 200 1k 10meg
let h = v(outp) - v(outn)

* response for the datasheet's plot, in the run folder
let gain_db = db(h)
wrdata response.txt gain_db
source benches/meas/f3db.ngs
source benches/meas/qfit.ngs
let f0_khz = f3db/1e3
let f0_err_pct = (f3db/500e3 - 1)*100
echo "fig f0_khz = $&f0_khz"
echo "fig f0_err_pct = $&f0_err_pct"
echo "fig q = $&q_fit"
echo "fig dc_gain_db = $&h_dc_db"
.endc
.end
