* galeak replay deck: @cell@, @analysis@
* models: section @process@ of @model_file@
@models@
.include @netlist@

.options gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-12 numdgt=12 @method@
.temp @temperature@

* one instance and its sources
@instances@

* node values at the end of the write transient, a held state only
@presets@

.control
set num_threads=1
set numdgt=12
@analysis_commands@
.endc
.end
