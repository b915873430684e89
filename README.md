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

Figures come from the CI run of commit d2e0566 (`bash .ci/run` on a clean clone, `signoff run -j 8` of each configuration). The comparator is drawn: signoff/comparator.toml checks its layout, and every bench of signoff/zanvik.toml simulates its extracted netlist beside the schematics of the other blocks, which carry estimated wire loads. So every converter figure below comes from the extracted comparator with the other blocks on the schematic, and the trim step of the comparator alone from its extracted netlist. The worst corner is named.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| Comparator DRC, LVS | 0 errors, match | 0, 151 devices match | | met |
| Trim step, comparator alone, extracted | at most 2 mV | 1.78 mV (nominal devices) | slow_cold, slow_hot, fast_hot | met |
| Sine fit error, 16 codes, tt | at most 2 LSB | 0.44 LSB | tt | met |
| Sine fit error, every corner | at most 2 LSB | 0.70 LSB (0.31 to 0.70) | fast_hot | met |
| DC linearity after trim, endpoint fit | ±2 LSB | -0.74 LSB (-0.74 to +0.63) | slow_hot | met |
| Gain error (reported) | none | 5.06 % | fast_hot | measured |
| Last decision after sampling ends | at most 30 ns | 28.75 ns (16.74 at tt) | slow_cold | met |
| Top-plate residue at each comparator clock (own row) | ±0.5 LSB | -0.92 LSB (-0.40 to -0.44 elsewhere) | fast_hot | missed, pending |
| Offset after trim, 16 samples | ±3 mV | +1.12 mV (-0.98 to +1.12 over 64 samples) | fast_hot | met |
| Offset sigma before trim (reported) | none | 3.63 mV (3.33 to 3.63) | slow_hot | measured |
| Largest trim step, 16 samples | at most 2 mV | 1.78 mV (1.59 to 1.78 over 64 samples) | slow_cold | met |
| Trim recovering ±8 mV planted, held code | ±3 mV | +0.74 mV | fast_hot | met |
| Power at 25 MS/s, with the register's 0.126 mW | at most 0.5 mW | 0.478 mW | tt | met |
| First valid conversion after PD | by the 2nd | 2nd | every corner | met |
| D cleared until the first conversion ends (own row) | 0 reads | 0 | every corner | met |
| Power-down current, with cell leakage | at most 5 µA | 3.11 µA | fast_hot | met |
| Bootstrap device stress at 1.08 and 1.32 V (own row) | at most 1.5 V | 1.44 V | slow_cold at 1.32 V | met |
| Icarus reset test, unknown outputs | 0 | 0 | | met |
| Model SNDR, model DNL, model agreement | | | | not built, pending |
| Routed register setup slack, 5 % derate | at least 0 ns | 0 ns, latches borrowing (q setup 0.260 ns) | slow Liberty | met |
| Routed register hold slack, 5 % derate | at least 0 ns | 0.172 ns | fast Liberty | met |
| Routed register routing, DRC and antenna violations | 0 | 0 | | met |
| Logic bench against the model | | | | not built, pending |

The compact drawing of the comparator (44.5 by 81.6 um) carries 307 fF of wiring against 420 fF in the first drawing (coupling capacitances of the extraction in `signoff run signoff/comparator.toml`, summed by net), and the settling delays of clockgen were lengthened for its lighter clock node, so the last decision at slow_cold comes at 28.75 ns, before CLKS rises. The top-plate residue is still missed at fast_hot, where VREF rings on its bond wire through the 0.66 ns settling delays. Power is 0.478 mW at tt: VDD 262 uW, VREF 85 uW, VCM 6 uW by its magnitude and the register's 126 uW. The missed rows, their causes and the attempts at them are in the document Attempts at missed limits, and signoff/pending lists every row and part that is not met or not built.

The routed register rows come from `signoff sim signoff/zanvik.toml flow` at commit 8b6560f, the register placed and routed by the kit's OpenROAD flow on a die of 115.7 by 115.7 um (13,383 um²). It takes 183 uW at tt with the activity of make power, against the 126 uW of the synthesised netlist, and its controls follow rdy by 1.316 ns at the slow Liberty view against the 0.718 ns that the converter benches use, so the converter figures above hold for the synthesised register only (document sar_logic flow failures).

The trim code is 15 at every corner (the search at 1.2 V and 27 C on the nominal part), and the trim range of the comparator alone is about ±23 mV (22.3 to 24.7 mV each way over the corners). The register's power is 0.126 mW at tt by its OpenSTA run.

The 16 codes of the typical sine run, against the fitted sine:

![sine at tt](doc/sine_tt.png)

The drawn comparator (44.5 by 81.6 um), the input pair in the middle and the trim arrays above and below it:

![comparator layout](doc/comparator_layout.png)

## Building and testing

The project needs the machine's ngspice (with XSPICE and d_cosim), Verilator, Yosys with read_slang, OpenSTA, Icarus Verilog, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with numpy and pytest, and the `signoff` command, which is the project's sign-off. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

`make` builds the register (verilated for d_cosim, synthesised, timed and its power estimated), the generated DAC netlist and the comparator's layout, then runs the typical sine conversion and prints its codes and fit error. `make test` runs what CI runs: every configuration in signoff/ (zanvik.toml for the converter and comparator.toml for the drawn comparator), whole, then pytest. `make flow` places and routes the register through the kit's OpenROAD flow in build/flow, and the flow bench of signoff/zanvik.toml runs it and reads its figures. Outside CI, `make crossings` runs the shortest benches at the crossings of the supply, temperature and passive ranges, and `make settled` compares codes with a copy of the converter whose settling delays are about three times longer.

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit a file, zanvik.spice (the top level) and the generator of cdac.spice |
| layout/ | The comparator's KLayout script, its picture script and the project's own check of two of the kit's rules |
| rtl/ | sar_logic.sv, its cosim wrapper and its testbenches |
| flow/ | Synthesis, delay and power scripts for sar_logic, and its OpenROAD flow configuration and SDC |
| zanvik/ | Python measurements, trim search and datasheet plots |
| benches/ | ngspice decks, and the configurations of the block benches, the crossings and the settled-code comparison |
| signoff/ | Configuration, the locked limits and the pending list |
| tests/ | pytest, faults/ |
| doc/ | Design review, design failure notes, benchmark |
