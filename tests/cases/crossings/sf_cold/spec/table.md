| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| top-band f0 (code 0), extracted core | at least 90 | 135.74 | MHz | sf_cold | 135.74 | 135.74 | met on the schematic |
| f0 of code 0 over f0 of code 5 | at least 1.25 | 1.422 |  | sf_cold | 1.422 | 1.422 | met on the schematic |
| smallest fall of f0 from one code to the next, codes 0 to 5 | at least 0.1 | 5.0494 | % | sf_cold | 5.0494 | 8.3287 | met on the schematic |
| THD at f0, 20 uA peak input, code 0 | at most 3 | 2.5835 | % | sf_cold | 2.5835 | 2.5835 | met on the schematic |
| THD at f0, 20 uA peak input, code 5 | at most 3 | 1.8068 | % | sf_cold | 1.8068 | 1.8068 | met on the schematic |
| output from a 20 uA input tone over output from a 20 mV supply tone, both at f0, code 0, extracted core | at least 30 | 42.556 | dB | sf_cold | 42.556 | 42.556 | met on the schematic |
| whole circuit, idle, taken from a transient after start-up | at most 2 | 1.4398 | mW | sf_cold | 1.4398 | 1.4398 | met on the schematic |
| least Q over codes 0 to 5 | at least 1.5 | 1.5084 |  | sf_cold | 1.5084 | 2.1389 | met on the schematic (stretch) |
| greatest Q over codes 0 to 5 | at most 4 | 2.1389 |  | sf_cold | 1.5084 | 2.1389 | met on the schematic (stretch) |
| codes whose band is the one selected, of 8 | at least 8 | 8 |  | sf_cold | 8 | 8 | met on the schematic |
| worst distance of the peak gain from 0 dB, codes 0 and 5 | at most 2 | 0.97044 | dB | sf_cold | 0.58702 | 0.97044 | met on the schematic |
| time for the output to ring down to 1% of a 20 uA input step, codes 0 and 5 | at most 150 | 21.089 | ns | sf_cold | 18.523 | 21.089 | met on the schematic |
| time from the supply ramp's end until the supply current is within 1% of its final value | at most 2 | 0.51153 | us | sf_cold | 0.51153 | 0.51153 | met on the schematic |
| output DC current into the next section, codes 0 and 5 | at least -9, at most 9 | -7.7369 | uA | sf_cold | -7.7369 | -5.8135 | met on the schematic |
| supply rejection with the tone on the IP's own supply only, code 0 | at least 30 | 8.5028 | dB | sf_cold | 8.5028 | 8.5028 | missed on the schematic (stretch) |
| supply rejection of one section driven by a current source with 50 fF to vss or to vdd, code 0 | at least 30 | 20.171 | dB | sf_cold | 20.171 | 24.932 | missed on the schematic |
| smallest step of f0 between adjacent codes, codes 0 to 5 | at least 5 | 5.0494 | % | sf_cold | 5.0494 | 8.3287 | met on the schematic (stretch) |
