mimcapdelta modulator, -6 dBFS sine, 4096-cycle record

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/mimcapdelta.spice

* record: 4096 cycles after 32 of start-up, sampled at three quarters of each cycle
.include modulator_sine.inc

.save v(dout)

.control
* keep to one thread, also when run by hand
set num_threads=1
set wr_vecnames
set wr_singlescale

* Run the record in eight parts of 512 cycles. After each part the bits so far,
* the part's number and a snapshot are written, so that an interrupted record can
* be resumed from its last part with scripts/record.py.
let start = 63.96484375u
let part = 1
let until = start + 512 * 1.953125u
stop when time > $&until
tran 1.953125u 8.06201171875m 63.96484375u 40n
while part < 8

  * A run that stopped early also returns here, so check the time reached first.
  let reached = time[length(time) - 1]
  if reached < until - 1.953125u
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
    let until = start + part * 512 * 1.953125u
    stop when time > $&until
  end
  resume
end

* whole bitstream, one sample a cycle after the comparator has decided
let reached = time[length(time) - 1]
if reached < 8.06201171875m
  echo "record: error, the run stopped at $&reached s in the last part"
  quit 1
end
linearize v(dout)
wrdata bits.txt v(dout)
.endc
.end
