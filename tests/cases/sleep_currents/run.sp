* ======================================================================
* run.sp
* Test input: written deck shaped like sleep_leakage.sp
* ======================================================================
* A deck written for tests/test_sleep_currents.py in the form of the run.sp that signoff
* writes for benches/sleep_leakage.sp: the parked_buffer wrapper with its ammeters and pin,
* and the two parking E groups.
.include cells.spice
.options num_threads=1

.subckt parked_buffer a pc vdd y
Vvdd  vdd   vdd_pin  0
Vpc   pc    pc_pin   0
Xcell a pc_pin vdd_pin y two_device_cell
Rpin_y y pin_y 1e30
Vpin_y pin_y 0 0
.ends

Vvdd vdd 0 1.8
Xbuffer_e_a1 vdd vdd vdd buffer_e_a1_y
+ parked_buffer
Xbuffer_e_a0 0 vdd vdd buffer_e_a0_y parked_buffer

.control
op
.endc
.end
