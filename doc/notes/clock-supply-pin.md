# Clock generator on its own supply pin

The plan gives the modulator one supply pin. The clock generator, the switch drivers and the comparator now sit on a second pin, vddd, at the same voltage as vdd.

The modulator bench must print the share of the supply current that the clock generator and drivers take, and ngspice cannot probe a current inside a subcircuit of a subcircuit. A separate pin gives the share as the current of one bench source, without an ammeter inside the IP. It also lets the chip filter the analog supply apart from the switching edges. The power row counts both pins.
