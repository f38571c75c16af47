* accord-twin point deck: {cell} {pin} {edge} at {slew} s and {load} F, {corner}
{models}
.options method={method} reltol={reltol} gmin={gmin}
{netlist}

vsupply supply 0 {vdd}
vsource source 0 pwl(0 {start_level} {start} {start_level} {end} {end_level})
{sides}
x0 {nodes} {cell}
cl output 0 {load}
.end
