# Test cases

The .data files were written by hand in the layout of ngspice-45 `wrdata` output. The .log files hold lines copied from ngspice-45 batch runs and put together by hand. The .stat and meminfo files were written by hand in the layout of Linux's /proc/PID/stat and /proc/meminfo.

| file | contents |
|---|---|
| edges.data | `wrdata` pairs of out and outb: out rises 1 to 2 ns, falls 3 to 3.5 ns and rises again 5 to 5.5 ns (0 to 1.8 V), outb is its complement |
| supply.data | `wrdata` with `wr_singlescale` of a 1.8 V supply and its current, -1 mA with a -3 mA triangle peaking at 2 ns |
| empty.data | an empty file |
| short_row.data | a row with a missing column |
| text_entry.data | a non-numeric entry |
| nan_entry.data | a nan entry |
| time_backwards.data | time steps back on the last row |
| scale_mismatch.data | the two scale columns differ on one row |
| figures.log | figures printed by meas (with their targ, trig, from and to), print and echo, among other ngspice lines |
| failed.log | a failed meas followed by its echo with no number |
| ngspice.stat | a process's stat line whose name holds spaces and a parenthesis, with 1,234 user and 266 system ticks and larger children's ticks after them |
| short.stat | a stat line cut off before the CPU ticks |
| meminfo_24g.txt | MemTotal of 24,682,308 kB |
| meminfo_128g.txt | MemTotal of 128 GiB |
| meminfo_8g.txt | MemTotal of 8 GiB |
| meminfo_no_total.txt | no MemTotal line |
| logic_netlist.json | a netlist in the layout of Yosys's `write_json`: clk into an integrated clock gate, a clock inverter and a falling-edge register; two registers behind the gate, one set register behind the inverter, a nand2 driving the gate's enable |
| small.lib | a Liberty in the layout of sky130_fd_sc_hd's with made-up figures: nand2_1 and dfrtp_1 with leakage and pin capacitances (dfrtp_1's CLK with a nested rise_capacitance before its own capacitance), and xor2_1 whose leakage is not a number |
