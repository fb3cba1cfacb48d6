* transient of each range in $ranges (0 fine, 1 coarse) with START first, and its path record
.control
foreach r $ranges
  if $r = 0
    set rname = fine
    alterparam range=0
    alterparam tin=12.6n
    reset
    tran 100p 40n
  else
    set rname = coarse
    alterparam range=1
    alterparam tin=50.4n
    reset
    tran 100p 110n
  end
  let half = v(vdd)[0]/2
  meas tran edge_start WHEN v(start)=$&half RISE=1
  meas tran edge_stop WHEN v(stop)=$&half RISE=1
  meas tran edge_d WHEN v(xdut.d0)=$&half RISE=1
  meas tran edge_p WHEN v(xdut.p0)=$&half RISE=1
  let last = length(v(g6)) - 1
  let a6 = v(g6)[last]
  let a5 = v(g5)[last]
  let a4 = v(g4)[last]
  let a3 = v(g3)[last]
  let a2 = v(g2)[last]
  let a1 = v(g1)[last]
  let a0 = v(g0)[last]
  let supply = v(vdd)[0]
  echo "rec lsb range=$rname t_start=$&edge_start t_stop=$&edge_stop t_d=$&edge_d t_p=$&edge_p vdd=$&supply qa6=$&a6 qa5=$&a5 qa4=$&a4 qa3=$&a3 qa2=$&a2 qa1=$&a1 qa0=$&a0"
  destroy all
end
.endc
