// Shared clocking of the RTL testbenches in tests/cases/ (included by each tb_*.sv).
// Each line of the stimulus file (+in=PATH) sets the inputs for one clock cycle; the bench writes
// one line per cycle to +out=PATH with the outputs 1 ns after the inputs change (before the
// rising edge: shows asynchronous reset) and 1 ns after the rising edge. Period 10 ns.
`define TB_OPEN(fi, fo) \
    begin \
        string fin_, fout_; \
        if (!$value$plusargs("in=%s", fin_)) $fatal(1, "missing +in=PATH"); \
        if (!$value$plusargs("out=%s", fout_)) $fatal(1, "missing +out=PATH"); \
        fi = $fopen(fin_, "r"); \
        fo = $fopen(fout_, "w"); \
        if (fi == 0 || fo == 0) $fatal(1, "cannot open the stimulus or the trace file"); \
    end
