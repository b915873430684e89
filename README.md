# Zanvik

Zanvik is a 10-bit, 25 MS/s asynchronous SAR ADC hard macro for IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 °C). It is the monitoring channel of an optical-link transceiver and digitises photodiode and laser-bias sense voltages between power-down intervals.

The input is sampled on the top plates of two 256-unit cap_cmim arrays through bootstrapped switches. The DAC uses the modified split-capacitor V_CM-based switching of Ma et al. (A 10-bit 100-MS/s 5.23-mW SAR ADC in 0.18-µm CMOS, Microelectronics Journal 2018, section 3): the MSB and second-MSB groups switch only between VREF and ground, the middle bits switch away from VCM, and the last bit comes from the LSB capacitor of the main sub-array. A StrongARM comparator resolves one bit a cycle, and a ready detector and an RC delay loop clock it. Its offset is trimmed at the input: each top plate carries a binary array of 31 minimum MIM units whose bottom plates step from VSS to VREF once the sampling switches open, the P array by the code and the N array by its complement, so the trim step is a ratio of capacitances and holds over process, supply and temperature. The SAR register is SystemVerilog on sg13g2_stdcell, run inside ngspice through d_cosim with Verilator, with the register's OpenSTA delays at each corner.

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
| TRIM[4:0] | input | Comparator offset trim code, static; one step moves the input-referred offset by about 1.4 mV, and the code found at 1.2 V and 27 C is held over supply and temperature |
| D[9:0] | output | Result, offset binary, held until the next conversion ends |
| DONE | output | Rises when D is updated and falls when sampling starts. Capture D on the falling edge of DONE, where it has been stable since the conversion ended |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

Figures come from the CI run of commit ec1a7c1 (`bash .ci/run` on a clean clone, `signoff run -j 8` of each configuration). The comparator is drawn: signoff/comparator.toml checks its layout, and every bench of signoff/zanvik.toml simulates its extracted netlist beside the schematics of the other blocks, which carry estimated wire loads. The worst corner is named.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| Comparator DRC, LVS | 0 errors, match | 0, 151 devices match | | met |
| Trim step, comparator alone, extracted | at most 2 mV | 1.78 mV (1.59 to 1.78 over the corners, nominal devices) | slow_hot | met |
| Sine fit error, 16 codes, tt | at most 2 LSB | 0.45 LSB | tt | met |
| Sine fit error, every corner | at most 2 LSB | 635.5 LSB (0.35 to 0.66 elsewhere) | slow_cold | missed, pending |
| DC linearity after trim, endpoint fit | ±2 LSB | -899 LSB (-1.00 to +0.29 elsewhere) | slow_cold | missed, pending |
| Gain error (reported) | none | 5.16 % | tt, fast_hot | measured |
| Last decision after sampling ends | at most 30 ns | 31.70 ns (28.90 at slow_hot) | slow_cold | missed, pending |
| Top-plate residue at each comparator clock (own row) | ±0.5 LSB | -1.03 LSB | fast_hot | missed, pending |
| Offset after trim, 16 samples | ±3 mV | -1.23 mV (-1.23 to +1.07 over 62 samples) | slow_hot | pending: two samples stop on a time step (see below) |
| Offset sigma before trim (reported) | none | 3.71 mV (3.34 to 3.71) | slow_hot | measured |
| Largest trim step, 16 samples | at most 2 mV | 1.97 mV | slow_hot | pending: met on 62 samples, within one 0.094 mV bisection step of the limit |
| Trim recovering ±8 mV planted, held code | ±3 mV | -0.54 mV | slow_cold | met |
| Power at 25 MS/s, with the register's 0.126 mW | at most 0.5 mW | 0.494 mW | tt | met |
| First valid conversion after PD | by the 2nd | none at slow_cold, 2nd elsewhere | slow_cold | missed, pending |
| D cleared until the first conversion ends (own row) | 0 reads | 0 | every corner | met |
| Power-down current, with cell leakage | at most 5 µA | 3.11 µA | fast_hot | met |
| Bootstrap device stress at 1.08 and 1.32 V (own row) | at most 1.5 V | 1.44 V | slow_cold at 1.32 V | met |
| Icarus reset test, unknown outputs | 0 | 0 | | met |
| Model SNDR, model DNL, model agreement | | | | not built, pending |
| Logic bench against the model, OpenROAD flow | | | | not built, pending |

The converter met every row on the schematic (27.9 ns at slow_cold in ``signoff sim`` timing, before the layout key was set). The drawn comparator carries 10 to 17 fF of wiring on each latch node, and with its extracted netlist every decision at slow_cold takes 1.0 to 1.7 ns, so the last decision comes at 31.7 ns, after CLKS has risen, and the slow_cold rows that need a finished conversion fail with it. At slow_cold the settling delays still take 56 % of each conversion, so V_CM settling shares the bit period with the comparator there. The missed rows, their causes and the attempts at them are in the document Attempts at missed limits, and signoff/pending lists every row and part that is not met or not built.

The trim code is 15 at every corner (the search at 1.2 V and 27 C on the nominal part), and the trim range is about ±21 mV around each sample's offset. The register's power is 0.126 mW at tt by its OpenSTA run.

The 16 codes of the typical sine run, against the fitted sine:

![sine at tt](doc/sine_tt.png)

The drawn comparator (44.5 by 81.6 um), the input pair in the middle and the trim arrays above and below it:

![comparator layout](doc/comparator_layout.png)

## Building and testing

The project needs the machine's ngspice (with XSPICE and d_cosim), Verilator, Yosys with read_slang, OpenSTA, Icarus Verilog, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with numpy and pytest, and the `signoff` command, which is the project's sign-off. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

`make` builds the register (verilated for d_cosim, synthesised, timed and its power estimated), the generated DAC netlist and the comparator's layout, then runs the typical sine conversion and prints its codes and fit error. `make test` runs what CI runs: every configuration in signoff/ (zanvik.toml for the converter and comparator.toml for the drawn comparator), whole, then pytest. Outside CI, `make crossings` runs the shortest benches at the crossings of the supply, temperature and passive ranges, and `make settled` compares codes with a copy of the converter whose settling delays are about three times longer.

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit a file, zanvik.spice (the top level) and the generator of cdac.spice |
| layout/ | The comparator's KLayout script, its picture script and the project's own check of two of the kit's rules |
| rtl/ | sar_logic.sv, its cosim wrapper and its testbenches |
| flow/ | Synthesis, delay and power scripts for sar_logic |
| zanvik/ | Python measurements, trim search and datasheet plots |
| benches/ | ngspice decks, and the configurations of the block benches, the crossings and the settled-code comparison |
| signoff/ | Configuration, the locked limits and the pending list |
| tests/ | pytest, faults/ |
| doc/ | Design review, design failure notes, benchmark |
