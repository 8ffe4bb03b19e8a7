mimcapdelta modulator, -6 dBFS sine, 4096-cycle record

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/mimcapdelta.spice

* record: 4096 cycles after 32 of start-up, sampled at three quarters of each cycle
.include modulator_sine.inc
.param stop={start+4095*period} part_length={512*period}
.csparam stop={stop} part_length={part_length}

.save v(dout)
.tran {period} {stop} {start} 40n

.control
* keep to one thread, also when run by hand
set num_threads=1
set wr_vecnames
set wr_singlescale

* Run the record in eight parts of 512 cycles. After each part the bits so far,
* the part's number and a snapshot are written, so that an interrupted record can
* be resumed from its last part with scripts/record.py.
let part = 1
let until = start + part_length
stop when time > $&until
run
while part < 8

  * A run that stopped early also returns here, so check the time reached first.
  let reached = time[length(time) - 1]
  if reached < until - period
    echo "record: error, the run stopped at $&reached s before part $&part ended"
    quit 1
  end
  set record_plot = $curplot
  linearize v(dout)
  wrdata bits_from_0.txt v(dout)
  setplot $record_plot
  snsave record.snap
  print part > part.txt
  echo "record: part $&part of 8 written"
  delete all
  let part = part + 1
  if part < 8
    let until = start + part * part_length
    stop when time > $&until
  end
  resume
end

* whole bitstream, one sample a cycle after the comparator has decided
let reached = time[length(time) - 1]
if reached < stop
  echo "record: error, the run stopped at $&reached s in the last part"
  quit 1
end
linearize v(dout)
wrdata bits.txt v(dout)
.endc
.end
