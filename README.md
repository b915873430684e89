# Zanvik

Zanvik is a 10-bit, 25 MS/s asynchronous SAR ADC hard macro for IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 °C). It is the monitoring channel of an optical-link transceiver and digitises photodiode and laser-bias sense voltages between power-down intervals.

The input is sampled on the top plates of two 256-unit cap_cmim arrays through bootstrapped switches. The DAC uses the modified split-capacitor V_CM-based switching of Ma et al. (A 10-bit 100-MS/s 5.23-mW SAR ADC in 0.18-µm CMOS, Microelectronics Journal 2018, section 3): the MSB and second-MSB groups switch only between VREF and ground, the middle bits switch away from VCM, and the last bit comes from the LSB capacitor of the main sub-array. A StrongARM comparator with a 5-bit capacitive offset trim resolves one bit a cycle, and a ready detector with a replica-free RC delay clocks it. The SAR register is SystemVerilog on sg13g2_stdcell, run inside ngspice through d_cosim with Verilator, with the register's OpenSTA delays at each corner.

```
 VINP --> bootstrap --- topp ---+
                                +--> comparator ------- q, rdy -------> sar_logic --> D[9:0], DONE
 VINN --> bootstrap --- topn ---+    (StrongARM, trim,                   |     |
                          |           latch, ready)                      |     | done, long
                          |              ^ clkc                          |     |
                     cdac P, cdac N <----|------ switch controls --------+     |
                          ^           clockgen <-------------------------------+
 VREF, VCM --> decap -----+              ^
                                      CLKS, PD
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VINP, VINN | analog input | Differential input, 0.5 V common mode, 2.0 V p-p differential full scale |
| VREF | reference | 1.0 V |
| VCM | reference | 0.5 V |
| CLKS | input | Sampling clock, 40 ns period, tracks while high (10 ns) |
| PD | input | Power-down, active high |
| TRIM[4:0] | input | Comparator offset trim code, static, 16 is the middle |
| D[9:0] | output | Result, offset binary, held until the next conversion ends |
| DONE | output | Rises when D is updated and falls when sampling starts. Capture D on the falling edge of DONE, where it has been stable since the conversion ended |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

RESULTS_TABLE

The 16 codes of the typical sine run, against the fitted sine:

![sine at tt](doc/sine_tt.png)

## Building and testing

The project needs the machine's ngspice (with XSPICE and d_cosim), Verilator, Yosys with read_slang, OpenSTA, Icarus Verilog, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with numpy and pytest, and the `signoff` command, which is the project's sign-off. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

`make` builds the register (verilated for d_cosim, synthesised, timed and its power estimated) and the generated DAC netlist, then runs the typical sine conversion and prints its codes and fit error. `make test` runs what CI runs: every configuration in signoff/, whole, then pytest.

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit a file, zanvik.spice (the top level) and the generator of cdac.spice |
| rtl/ | sar_logic.sv, its cosim wrapper and its testbenches |
| flow/ | Synthesis, delay and power scripts for sar_logic |
| zanvik/ | Python measurements, trim search and datasheet plots |
| benches/ | ngspice decks |
| signoff/ | Configuration, the locked limits and the pending list |
| tests/ | pytest, faults/ |
| doc/ | Design review, design failure notes, benchmark |
