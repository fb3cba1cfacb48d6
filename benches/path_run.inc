* transient of each range in $ranges (0 fine, 1 coarse) with START first, and its path record
* The deck sets fine_tin and fine_end. In lsb, T_in covers 63 units at 2.5 times the nominal T_u (250 ps fine, 1000 ps coarse) and the seven
* stages' own delays (8.5 to 14 ns at ss_cold), so START takes every D track at any corner, and
* each transient ends at least 5 ns after the P edge leaves stage0 at that T_u.
.control
foreach r $ranges
  if $r = 0
    set rname = fine
    alterparam range=0
    alterparam tin=$fine_tin
    reset
    tran 100p $fine_end
  else
    set rname = coarse
    alterparam range=1
    alterparam tin=80n
    reset
    tran 100p 116n
  end
  let half = v(vdd)[0]/2
  meas tran edge_start WHEN v(start)=$&half RISE=1
  meas tran edge_stop WHEN v(stop)=$&half RISE=1
  meas tran edge_d WHEN v(xdut.d0)=$&half RISE=1 TD=$&edge_start
  meas tran edge_p WHEN v(xdut.p0)=$&half RISE=1 TD=$&edge_stop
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
