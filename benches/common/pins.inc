* LOGIC PINS
* rst_n, gsel and trim[4:0] through 1 kohm with 1 ns edges. rst_n is released before the first
* line, so the trim register starts at code 16 and x1 and then takes code and gsel at en's
* first rising edge.

.param code = 16
.param gain2 = 0

vrstn rst_n_s 0 pwl(0 0 0.2u 0 {0.2u + 1n} {vdd})
rrstn rst_n_s rst_n 1k
vgsel gsel_s 0 {vdd * gain2}
rgsel gsel_s gsel 1k
vtrim0 trim0_s 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trim1_s 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2_s 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3_s 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim4 trim4_s 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtrim3 trim3_s trim3 1k
rtrim4 trim4_s trim4 1k
