# logic testbench: lock times differed by one cycle between Icarus and Verilator

- What failed: every lock_cycles figure was one cycle longer under Icarus (1873) than under Verilator (1872).
- Run: tb/logic_tb.sv under both simulators, outputs compared line by line.
- Cause: the bench read lock just after the rising edge, in the same time step as ctrl's non-blocking update, so each simulator's scheduling order decided which value it saw.
- Fix: wait_for reads the outputs on the falling edge, where they have settled.
- Run that shows the fix: both simulators print identical figures (1872 cycles at 100 MHz).
