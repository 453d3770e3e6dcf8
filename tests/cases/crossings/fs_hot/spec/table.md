| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| top-band f0 (code 0), extracted core | at least 90 | 113.23 | MHz | fs_hot | 113.23 | 113.23 | met on the schematic |
| f0 of code 0 over f0 of code 5 | at least 1.25 | 1.4435 |  | fs_hot | 1.4435 | 1.4435 | met on the schematic |
| smallest fall of f0 from one code to the next, codes 0 to 5 | at least 0.1 | 5.4242 | % | fs_hot | 5.4242 | 9.0992 | met on the schematic |
| THD at f0, 20 uA peak input, code 0 | at most 3 | 2.701 | % | fs_hot | 2.701 | 2.701 | met on the schematic |
| THD at f0, 20 uA peak input, code 5 | at most 3 | 1.7629 | % | fs_hot | 1.7629 | 1.7629 | met on the schematic |
| output from a 20 uA input tone over output from a 20 mV supply tone, both at f0, code 0, extracted core | at least 30 | 67.073 | dB | fs_hot | 67.073 | 67.073 | met on the schematic |
| whole circuit, idle, taken from a transient after start-up | at most 2 | 1.4931 | mW | fs_hot | 1.4931 | 1.4931 | met on the schematic |
| least Q over codes 0 to 5 | at least 1.5 | 1.4496 |  | fs_hot | 1.4496 | 2.187 | missed on the schematic (stretch) |
| greatest Q over codes 0 to 5 | at most 4 | 2.187 |  | fs_hot | 1.4496 | 2.187 | met on the schematic (stretch) |
| codes whose band is the one selected, of 8 | at least 8 | 8 |  | fs_hot | 8 | 8 | met on the schematic |
| worst distance of the peak gain from 0 dB, codes 0 and 5 | at most 2 | 0.4981 | dB | fs_hot | 0.47111 | 0.4981 | met on the schematic |
| time for the output to ring down to 1% of a 20 uA input step, codes 0 and 5 | at most 150 | 25.39 | ns | fs_hot | 22.318 | 25.39 | met on the schematic |
| time from the supply ramp's end until the supply current is within 1% of its final value | at most 2 | 0.65276 | us | fs_hot | 0.65276 | 0.65276 | met on the schematic |
| output DC current into the next section, codes 0 and 5 | at least -9, at most 9 | -3.102 | uA | fs_hot | -3.102 | 1.1472 | met on the schematic |
| supply rejection with the tone on the IP's own supply only, code 0 | at least 30 | 12.15 | dB | fs_hot | 12.15 | 12.15 | missed on the schematic (stretch) |
| smallest step of f0 between adjacent codes, codes 0 to 5 | at least 5 | 5.4242 | % | fs_hot | 5.4242 | 9.0992 | met on the schematic (stretch) |
