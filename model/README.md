# Real-number model

ldo_model.sv is a real-number SystemVerilog model of the whole regulator for the chip's power-aware simulations. It runs in Verilator 5 with `--timing` and integrates its nodes by forward Euler at a fixed time step, 10 ps unless the testbench is told otherwise. At that step the fastest node (the output in dropout at 20 pF, about 50 ps) is stable, and the comparator's delays resolve to a hundredth of a nanosecond.

## Structure

The model holds four nodes and the mode:

- x, the gate of M_SUB, with its capacitance to ground and the Miller branch (C_M in series with R_Z) to VOUT. The control current of the Mc1 units charges it against the fold difference. Both follow an EKV curve of VOUT against VREF, and the fold difference is the control current at the output that the DC sweeps give for this x, so the load regulation comes out as simulated.
- mg, where stage 2 sinks its gain times the M_SUB current against I_off, Mpd (M_MAIN over its mirror ratio) and the keeper. Its capacitance is the effective one that reproduces M_MAIN's takeover time after the mode change.
- VOUT, on C_L, with both pass currents in and the load, the bleed and the control current out. The pass devices are EKV channels with mobility reduction, so their transconductance follows the load and the drain term sets the dropout.
- The mode follows the pass current against the rising and falling trips after the comparator's delays, or the force inputs, and FORCE_2ST wins. Each rise adds a decaying current into x, the kick that the bias lines give when stage 2 switches in, scaled between its values at the rising trip and at twice the entry current of stage 2.

With IBIAS missing, both pass gates sit at VIN and the mode is low. The model then empties C_L at the load's current, or at the bleed's current where the load is smaller, so VOUT falls to 0 at any load. The input current is the pass current plus the simulated ground current of the mode, which in two-stage mode grows with the load to its simulated value at 20 mA.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| vin | input | real, V | input rail |
| vref | input | real, V | reference |
| iload | input | real, A | load current drawn from VOUT |
| ibias_ok | input | bit | IBIAS is present |
| force_2st | input | bit | holds two-stage mode |
| force_fvf | input | bit | holds FVF mode |
| vout | output | real, V | output |
| iin | output | real, A | input current |
| mode | output | bit | high in two-stage mode |

## Testbench

ldo_model_tb.sv reads three files named by plusargs and writes a trace. A missing file, a missing or unknown name, a line that is not `name = value`, or a value that is not a finite number stops the run with a non-zero exit.

| Plusarg | Meaning |
|---|---|
| +parameters=FILE | `name = value` lines, one for each parameter that benches/model/run.py writes |
| +stimulus=FILE | `time_ns input value` lines; vin, vref and load_ma run linearly between points, ibias, force_2st and force_fvf step; each input starts at 0 ns |
| +trace=FILE | output: time_ns, vout_v, iin_ma and mode |
| +cload_pf=C | C_L |
| +stop_ns=T | end of the run |
| +step_ps=S, +trace_ns=P | time step (10) and trace interval (1) |

The command bench `model` in signoff/ldo.toml makes the parameters from block simulations at the run's corner, then runs the transistors and the model on the same 0 to 20 mA step with a 1 us edge into 100 pF, the model on the load current that the transistors' driver delivered. At tt it printed an undershoot of 234.1 mV for the transistors and 231.6 mV for the model (1.1%). `make model` runs the model's own tests (tests/test_model.py) and this bench at tt.
