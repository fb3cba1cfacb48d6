LSB of both ranges from the six lines of the 63-unit path
.param range=0 tedge=8n
.include $ROOT/benches/lines_top.inc
.option reltol=1e-4 trtol=1 klu
.save v(vdd) v(vbn) v(aw32) v(dl32) v(aw16) v(dl16) v(aw8) v(dl8) v(aw4) v(dl4) v(aw2) v(dl2) v(aw1) v(dl1)

* Each transient ends at least 5 ns after the edge has crossed six waits and 68 units at 2.5
* times the nominal T_u (250 ps fine, 1000 ps coarse), so the figure is printed even where it
* fails its row. Range moves by alter, because alterparam needs a reset that parses the whole
* netlist again.
.control
let supply = @vdd[dc]
foreach r 0 1
  if $r = 0
    set rname = fine
    alter @vrng[dc] = 0
    set t_end = 40n
  else
    set rname = coarse
    alter @vrng[dc] = $&supply
    set t_end = 95n
  end
  tran 100p $t_end
  let vdd_run = v(vdd)[0]
  let half = vdd_run/2
  let last = length(v(vdd)) - 1

  * one record a line
  * A failed meas keeps the value of the line before, so each line's results are dropped first.
  foreach w 32 16 8 4 2 1
    unlet edge_in edge_out vbn_in v_end
    meas tran edge_in WHEN v(aw$w)=$&half RISE=1
    meas tran edge_out WHEN v(dl$w)=$&half RISE=1
    meas tran vbn_in FIND v(vbn) AT=$&edge_in
    let v_end = v(dl$w)[last]
    echo "rec line range=$rname units=$w t_enter=$&edge_in t_leave=$&edge_out vdd=$&vdd_run v_end=$&v_end vbn=$&vbn_in"
  end
  destroy all
end
.endc
.end
