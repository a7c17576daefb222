* Frill sizing bench ${run}: ${cell} behind frill_inv_1 drivers
.lib cornerMOSlv.lib mos_${process}
.temp ${temp}

${subcircuits}
vdd vdd 0 ${vdd}

* ideal ramps into the drivers
${sources}

* fixed drivers
${drivers}

xcell ${cell_nodes} ${cell}
cx x 0 ${load}f
cxb xb 0 ${load}f

.control
set num_threads=1
tran ${step}p ${stop}p 0 ${step}p
set wr_singlescale
set wr_vecnames
wrdata waves.txt ${vectors}
.endc
.end
