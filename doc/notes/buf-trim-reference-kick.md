# cml_buf: trim reference recovered slowly after a code change

After a change of trim code the output duty kept moving for tens of
nanoseconds: at a fixed code it crept by 0.23% in 12 ns (buffer bench,
schematic, typical corner, nominal devices), where one code is 0.17%. A search
with 5 ns trials then ended a code or two away from one with 15 ns trials.

Each change of the trim bits kicks nref through the gate overlap of the six
current sources, about 1 pF in all, and at 3.2 uA the diode that holds nref took
about 30 ns to pull it back.

The reference now runs at 25.6 uA with an eight times wider diode, so nref
recovers within a few nanoseconds. A smaller creep is left, with a time
constant near 10 ns, close to the self-heating of the npn13G2 model (about 5 ns
for Nx=1). The trial lengths of the buffer bench cover it.
