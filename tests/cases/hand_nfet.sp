* utdrip hand check: one sky130_fd_pr__nfet_01v8 held off with its output side at VDD
.lib "${models}" ${section}
.temp ${temp}
.option gmin=${gmin} reltol=1e-4 vntol=1e-9 abstol=1e-21

* SOURCES
* Node 0 sits at the ground level here, so source and bulk share it. The channel current
* is read at the source terminal, where no junction carries gmin current.
Vout out 0 ${vdd}
Vgate gate 0 0
Vground ground 0 0
Vwell well 0 0

* DEVICE
X1 ${drain} gate ${source} well sky130_fd_pr__nfet_01v8 ${geometry}

.control
set num_threads=1
set numdgt=12
echo UTDRIP BEGIN hand op
op
print i(Vout) i(Vground) i(Vwell) i(Vgate)
echo UTDRIP END hand op
.endc
.end
