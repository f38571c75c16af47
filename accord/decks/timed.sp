* accord-twin timed chain deck: {chain} of {library} at {corner}
{models}
.options method=trap reltol={reltol} gmin={gmin}
{netlists}

* rail and the ideal input ramp, as OpenSTA's input port with its set_input_transition
vhigh high 0 {vdd}
vsource in 0 pwl(0 0 1 0)

{instances}

* output load, as set_load
cload out 0 {load}
.end
