* trim code as static levels
vtrim4 t4_src 0 {vdd*floor(trim/16)}
vtrim3 t3_src 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vtrim2 t2_src 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 t1_src 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 t0_src 0 {vdd*(trim-2*floor(trim/2))}
rtrim4 t4_src trim4 100
rtrim3 t3_src trim3 100
rtrim2 t2_src trim2 100
rtrim1 t1_src trim1 100
rtrim0 t0_src trim0 100
