* galeak leakage deck: @cell@ at @corner@
* models: section @process@ of @model_file@, through its own include lines
@models@
.include @netlist@

.options gmin=@gmin@ abstol=@abstol@ reltol=@reltol@ vntol=@vntol@ numdgt=12 itl1=1000
.temp @temp@

* one instance per stored value, each with its own sources
@instances@

* switch-level node values of the stored state, for sequential cells only
@nodesets@

.control
set num_threads=1
set numdgt=12
@steps@
.endc
.end
