* utdrip hand check: one sky130_fd_pr__pfet_01v8_hvt held off with one junction at ground
.lib "${models}" ${section}
.temp ${temp}
.option gmin=${gmin} reltol=1e-4 vntol=1e-9 abstol=1e-21

* SOURCES
* Node 0 sits at the supply level as in the states deck, so the output side is at
* -VDD and gate, supply side and well are at 0 V.
Vout out 0 -${vdd}
Vgate gate 0 0
Vsupply supply 0 0
Vwell well 0 0

* DEVICE
X1 ${drain} gate ${source} well sky130_fd_pr__pfet_01v8_hvt ${geometry}

.control
set num_threads=1
set numdgt=12
echo UTDRIP BEGIN hand op
op
print i(Vout) i(Vsupply) i(Vwell) i(Vgate)
echo UTDRIP END hand op
.endc
.end
