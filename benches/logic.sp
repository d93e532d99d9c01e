* sugarbias logic supply and the default trim code, shared by the benches
* The logic supply is independent of VDD, and every logic input of the generator is
* driven by a kit buffer on it, as the trim register's cells would drive it.
vlogic_supply logic_supply 0 {vlogic}
rlogic logic_supply vlogic 1

* code 7
xtrim0 vlogic 0 0 vlogic vlogic trim0 sky130_fd_sc_hd__buf_1
xtrim1 vlogic 0 0 vlogic vlogic trim1 sky130_fd_sc_hd__buf_1
xtrim2 vlogic 0 0 vlogic vlogic trim2 sky130_fd_sc_hd__buf_1
xtrim3 0 0 0 vlogic vlogic trim3 sky130_fd_sc_hd__buf_1
