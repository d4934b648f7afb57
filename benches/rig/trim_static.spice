* TRIM CODE FROM THE BENCH
* The six-bit code is split into its bits, so alterparam code can step it.
.param code=0
vtrim5 trim5_source 0 {vdd*(floor(code/32))}
vtrim4 trim4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rtrim5 trim5_source trim5 1k
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
