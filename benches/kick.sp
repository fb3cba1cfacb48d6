bias kick of one full-scale path on VBN, with the first and last unit delays
.param range=0 tedge=20n
.include $ROOT/benches/lines_top.inc
.option reltol=1e-4 trtol=1 klu

.save v(vdd) v(vbn) v(aw32) v(d1) v(xl32.x1.x1.x1.x1.m) v(dl32) v(xl32.x2.x2.x2.x2.m)

.control
foreach r 0 1
  if $r = 0
    set rname = fine
    alterparam range=0
    set tend = 50n
  else
    set rname = coarse
    alterparam range=1
    set tend = 110n
  end
  reset
  tran 10p $tend
  let half = v(vdd)[0]/2
  meas tran t_in WHEN v(aw32)=$&half RISE=1
  meas tran t_first WHEN v(xl32.x1.x1.x1.x1.m)=$&half RISE=1
  meas tran t_31 WHEN v(xl32.x2.x2.x2.x2.m)=$&half RISE=1
  meas tran t_32 WHEN v(dl32)=$&half RISE=1
  meas tran t_track WHEN v(d1)=$&half RISE=1
  meas tran vbn0 FIND v(vbn) AT=19n
  meas tran vbn_hi MAX v(vbn) FROM=19n TO=$tend
  meas tran vbn_lo MIN v(vbn) FROM=19n TO=$tend
  * the larger of the rise and the fall from the level before the edge
  let up_n = vbn_hi - vbn0
  let down_n = vbn0 - vbn_lo
  let vbn_mv = 500*(up_n + down_n + abs(up_n - down_n))
  let first_ps = 1e12*(t_first - t_in)
  let last32_ps = 1e12*(t_32 - t_31)
  let path_ps = 1e12*(t_track - t_in)
  echo "kick $rname: vbn_mv $&vbn_mv first_ps $&first_ps last_ps $&last32_ps path_ps $&path_ps"
  if $r = 0
    echo "fine_vbn_mv = $&vbn_mv"
    echo "fine_first_ps = $&first_ps"
    echo "fine_last_ps = $&last32_ps"
  else
    echo "coarse_vbn_mv = $&vbn_mv"
    echo "coarse_first_ps = $&first_ps"
    echo "coarse_last_ps = $&last32_ps"
  end
  destroy all
end
.endc
.end
