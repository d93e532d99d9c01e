* sugarbias logic supply and a trim code set by parameters, for the trim search
vlogic_supply logic_supply 0 {vlogic}
rlogic logic_supply vlogic 1

* code 7 until the search alters the bits
.param trim_bit0=1 trim_bit1=1 trim_bit2=1 trim_bit3=0
vtrim_in0 trim_in0 0 {trim_bit0 * vlogic}
vtrim_in1 trim_in1 0 {trim_bit1 * vlogic}
vtrim_in2 trim_in2 0 {trim_bit2 * vlogic}
vtrim_in3 trim_in3 0 {trim_bit3 * vlogic}
xtrim0 trim_in0 0 0 vlogic vlogic trim0 sky130_fd_sc_hd__buf_1
xtrim1 trim_in1 0 0 vlogic vlogic trim1 sky130_fd_sc_hd__buf_1
xtrim2 trim_in2 0 0 vlogic vlogic trim2 sky130_fd_sc_hd__buf_1
xtrim3 trim_in3 0 0 vlogic vlogic trim3 sky130_fd_sc_hd__buf_1
