* accord-twin chain deck: {chain} of {library} at {corner}
{models}
.options method=gear reltol={reltol} gmin={gmin}
{netlists}

* rail and the source of the driving inverter
vhigh high 0 {vdd}
vsource source 0 pwl(0 0 1 0)

{instances}
.end
