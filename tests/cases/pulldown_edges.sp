* utdrip capacitance check: one weak sky130_fd_pr__nfet_01v8 pull-down on an input, driven alone
.lib "${models}" ${section}
.temp ${temp}
.option gmin=${gmin} reltol=1e-6 vntol=1e-6 abstol=1e-15

* SOURCES
* Node 0 sits at the supply level as in the capacitance deck, so the gate is at 0 V and
* source and well are at -VDD.
Vin in 0 PULSE(-${vdd} -${vdd} ${delay} ${edge} ${edge} ${width} ${period})
Vgate gate 0 0
Vground ground 0 -${vdd}

* DEVICE
X1 in gate ground ground sky130_fd_pr__nfet_01v8 ${geometry}

.control
set num_threads=1
set numdgt=10

* RISING EDGE
alter @Vin[pulse] = [ -${vdd} 0 ${delay} ${edge} ${edge} ${width} ${period} ]
echo UTDRIP BEGIN pulldown rise
tran ${step} ${stop}
meas tran charge integ i(Vin) from=${start} to=${stop}
print charge
echo UTDRIP END pulldown rise

* FALLING EDGE
alter @Vin[pulse] = [ 0 -${vdd} ${delay} ${edge} ${edge} ${width} ${period} ]
echo UTDRIP BEGIN pulldown fall
tran ${step} ${stop}
meas tran charge integ i(Vin) from=${start} to=${stop}
print charge
echo UTDRIP END pulldown fall
.endc
.end
