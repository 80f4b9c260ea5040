# milldam-guard datasheet

milldam-guard is a supply protection switch for a power-management chip on IHP SG13G2. You place it between an external supply pin and your chip's internal rail. It passes 3.0 to 3.6 V at 10 mA with about 0.1 V of drop in its devices, to which the drawn stack's wires add about 0.5 V, so that it misses the 200 mV drop limit today; it blocks the pin above its trip of 3.82 V and up to 8 V, blocks a reverse supply down to -5 V, and raises FLAG while it blocks an overvoltage. It uses only sg13_hv devices, the kit's rhigh and rppd resistors, cap_cmim and the kit's well diodes, and has no synthesised logic.

Each figure here says where it comes from:
- **extracted**: the drawn pass stack's extracted netlist (capacitance only) with the other blocks' schematics, from the CI run of commit c4f9bf4 (2026-12-23) unless another run is named;
- **schematic**: every block a schematic, from the CI run of commit b9a54d8 (2026-12-23);
- **model**: the real-number model with its parameters from block runs at the corner, from the CI run of commit c4f9bf4 (the `model` bench prints the model's rising trip, its hysteresis and its error against the circuit).

The corners are tt (3.3 V, 27 C), slow_hot (ss, 3.0 V, 125 C, wcs passives), slow_cold (ss, 3.0 V, -40 C, wcs) and fast_hot (ff, 3.6 V, 125 C, bcs); mismatch rows take 10 fixed-seed samples.

## Ports

| Port | Direction | Function |
|---|---|---|
| VPIN | supply in | external pin: 3.0 to 3.6 V in operation, survives -5 V to +8 V |
| VRAIL | supply out | internal rail: VPIN less the drop when on, pulled near 0 V while blocking an overvoltage |
| VSS | ground | ground and substrate |
| VREF | analog in | 1.20 V reference for the trip and the undervoltage release and re-close (2.39 and 2.50 V of pin); it must lead the pin at power-up (at least 0.6 times VPIN until 1.2 V) |
| TRIM0, TRIM1 | static in | trip straps, pulled up to the control supply inside; both open is the mid code |
| FLAG | out | 0 to the control supply (1.6 to 2.85 V): high while the switch blocks an overvoltage |

## Operating conditions

| Quantity | Min | Typical | Max |
|---|---|---|---|
| Pin in operation | 3.0 V | 3.3 V | 3.6 V |
| Pin survived | -5 V | | 8 V |
| Rail load | 0 | 10 mA | 20 mA (drop figure below) |
| Rail capacitance (benched) | | 100 pF | |
| VREF | | 1.20 V | |
| Temperature | -40 C | 27 C | 125 C |

## Electrical characteristics

| Figure | Min | Typical (tt) | Max | Limit | Source |
|---|---|---|---|---|---|
| Drop VPIN - VRAIL at 10 mA, pin 3.0 V | 67.8 mV | 72.6 mV | 623.3 mV (slow_hot, resistance extraction): **fails the limit**; 100.8 mV (slow_hot, capacitance only) | at most 200 mV | min, typical and 100.8 mV: extracted, capacitance only; 623.3 mV: the stack alone (stack_drop) on the resistance extraction, 2026-12-23 |
| Drop of the stack alone at 10 mA (`signoff/pass_stack.toml`) | 67.1 mV | 74.0 mV; 588.9 mV on the resistance extraction | 623.3 mV (slow_hot, resistance extraction): **fails the limit**; 100.9 mV (slow_hot, capacitance only) | at most 200 mV | min, typical and 100.9 mV: extracted, capacitance only; 588.9 and 623.3 mV: resistance extraction, 2026-12-23 |
| Rising trip, mid code | 3.812 V | 3.820 V | 3.824 V | 3.72 to 3.92 V | extracted |
| Rising trip under mismatch | 3.798 V | | 3.847 V | 3.72 to 3.92 V | extracted |
| Hysteresis | 73.4 mV | 77.5 mV | 79.9 mV | 50 to 100 mV | extracted |
| Hysteresis under mismatch | 70.9 mV | | 80.8 mV | 50 to 100 mV | extracted |
| Undervoltage release, pin falling at 20 mV/us | 2.385 V | 2.387 V | 2.389 V | | extracted |
| Undervoltage re-close, pin rising at 20 mV/us | 2.495 V | 2.500 V | 2.502 V | | extracted |
| Rail peak in a 3.3 to 8 V step in 10 us | | 3.821 V | 3.880 V (slow_cold) | at most 4.1 V | extracted |
| Largest device voltage, 0 to 8 V sweep | | 2.666 V | 2.680 V | at most 3.0 V | extracted |
| Largest device voltage, pin at -5 V | | 2.838 V | 2.853 V | at most 3.0 V | extracted |
| Largest device voltage, 3.3 to 8 V step | | 2.665 V | 2.713 V | at most 3.0 V | extracted |
| Largest device voltage, pin ramps below 0 V in 10 us (plug, loaded fall, recovery, supply sequence) | | | 2.714 V (fast_hot) | at most 3.0 V | extracted, stand-in junction |
| Pin current at -5 V, rail at 0 V | 0.129 mA | 0.185 mA | 0.306 mA (fast_hot) | at most 1 mA | extracted |
| Pin current at -5 V, rail held at 3.3 V | 0.159 mA | 0.229 mA | 0.381 mA (fast_hot) | at most 1 mA | extracted |
| Power-up, 0 to 3.3 V in 10 us: rail within 200 mV, FLAG clear | | 1.04 us, 0 us | 1.38 us (slow_cold), 0 us | at most 20 us | extracted |
| Power-up, 0 to 3.3 V in 1 ms: rail within 200 mV, FLAG clear | | 0 us | 0 us | at most 20 us | extracted |
| Return from -5 V to 3.3 V in 10 us: rail within 200 mV, FLAG clear | | | 2.80 us (slow_hot), 0 us | at most 20 us | extracted, stand-in junction |
| Control current at 3.3 V | | 32.8 uA | | at most 40 uA (tt) | extracted |
| Comparator delay | 31.3 ns | 41.3 ns | 49.5 ns | at most 150 ns | extracted |
| Transient share error after a trip | 3.6% | 5.1% | 6.8% (slow_hot) | at most 10% | extracted |
| Model's rising trip, mid code | 3.813 V | 3.821 V | 3.825 V | 3.72 to 3.92 V | model |
| Model's hysteresis | 80.9 mV | 83.6 mV | 85.8 mV | 50 to 100 mV | model |
| Model against transistors, rising trip | 0.56 mV | 0.56 mV | 3.01 mV (slow_hot) | at most 50 mV | model |

The pin ramps below 0 V run on a stand-in for the well junction, because ngspice 45 steps the kit's ddnwpsub charge where a well passes half its sidewall potential; the stand-in agrees with the kit's element within 0.035% in DC current and 0.0007% in capacitance at -40, 27 and 125 C (well_junction bench). The fall with the rail held at 3.3 V puts 3.040 V on P1 at slow_hot and 3.029 V at slow_cold (extracted), above the 3.0 V limit, and stands open until the reverse-current detector is built. The drop figures named capacitance only leave the drawn stack's wires out; the stack is to be redrawn with its power path in top metal over its units (README, `signoff/pending`). The README and `signoff/pending` list every open item.

![drop against load](drop_vs_load.png)

*Drop against load current, 0 to 20 mA, pin at 3.0 V, at the four corners (fresh simulations by `make plots`, extracted stack, capacitance only: the wires' drop is left out).*

## Protection behaviour

**Overvoltage.** When the pin rises through the trip, the comparator cuts P1 first and the holds keep P2's and P3's gates at fractions of the pin while the rail collapses, so the three devices share the pin. FLAG rises within about 0.4 us of the crossing, and the rail discharge holds VRAIL near 0 V while the pin stays high. The switch closes again once the pin falls below the trip less the hysteresis.

![3.3 to 8 V step](step_8v.png)

*VPIN, VRAIL and FLAG through a 3.3 to 8 V step in 10 us into 10 mA and 100 pF at tt (fresh simulation by `make plots`, extracted stack).*

**Reverse supply.** Below 0 V every gate and n-well follows the higher of its device's terminals, so all three devices stay off. The pin draws the share ladder, the clamp resistor, the divider, the gate-bias string and limited junction currents: 0.13 to 0.38 mA at -5 V (extracted), and 0.13 to 0.31 mA at the end of a 10 us ramp to -5 V (extracted, stand-in junction).

**Hot plug.** A pin plugged from 0 to 8 V in 10 us never closes the switch for long: the control path holds CON low until the comparator is valid. The rail stays below 0.09 V at every corner (extracted).

**Power-down and dips.** Below a pin of 2.39 V the switch opens. At that release the rail discharge pulls the pass devices' gates below VSS for a short time, and the hold NMOS sources on G2 and G3 conduct into the substrate. The switch closes again above 2.50 V; after a 5 us dip to 0 V the rail is back within 3.47 us (slow_cold, extracted).

![trip against temperature](trip_vs_temp.png)

*Rising and falling trip of the pin against temperature, -40 to 125 C, at tt, mid code (fresh simulations by `make plots`, extracted stack).*

## Trim

| TRIM0 | TRIM1 | Trip shift (extracted, four corners) | Limit |
|---|---|---|---|
| open | open | 0 (mid code, 3.812 to 3.824 V) | |
| VSS | open | +34.3 to +37.4 mV | +20 to +60 mV |
| open | VSS | -78.1 to -74.5 mV | -100 to -60 mV |
| VSS | VSS | -43.0 to -42.3 mV | -60 to -20 mV |

The straps are static; tie them to VSS or leave them open.

## Area

| Part | Area | Source |
|---|---|---|
| Pass stack as drawn (P1 to P3, ladder, selectors, clamps, pull-downs, gate-bias string, capacitors) | 666 x 486 um, 0.324 mm2 | `pass_stack.area_um2` of the CI run |
| Control path (clamp, bias, two comparators, divider, gate driver), not drawn | about 0.05 mm2 | estimate from the schematics: 9.1 mm of rhigh and rppd (14,700 um2 at 1 um spacing), 4,000 um2 of MIM and 83 small sg13_hv devices (about 5,000 um2 with their rings), doubled for wiring |
| Whole IP | about 0.37 mm2 | sum of the two lines above |

![pass stack layout](pass_stack.png)

*The drawn pass stack (`make plot` from build/layout/pass_stack.gds).*

## Using the model in a chip simulation

`model/milldam_guard.sv` is a real-number SystemVerilog model with the IP's ports: VPIN, VRAIL and VREF as `real`, FLAG, TRIM0 and TRIM1 as `logic`. It holds the divider ratio at each strap code, the comparator's offsets and hysteresis, the undervoltage release, the on-resistance, the delays from a crossing to the rail's cut, the rail's return and FLAG's edges, and the pin current under reverse supply (the real variable `ipin`, which you read hierarchically). Its header gives the equations.

1. Run `signoff sim signoff/milldam_guard.toml model --corner CORNER`. The command simulates the blocks at that corner, writes `params.svh` and `params.md` into its run folder (`spec/model/CORNER/`), runs the model on the trip ramp, and compares its rising trip with the whole circuit's.
2. Include that `params.svh` in your bench and instantiate `milldam_guard #(`MG_PARAMS) u_guard (.VPIN(vpin), .VRAIL(vrail), .FLAG(flag), .TRIM0(trim0), .TRIM1(trim1), .VREF(vref));`. Set `I_LOAD` (default 10 mA) and, for reverse supply, `VRAIL_HELD` to your rail's conditions.
3. Compile with `iverilog -g2012` (the model passes `verilator --lint-only -Wall`). `model/tb_milldam_guard.sv` is a self-checking bench of long supply-fault sequences that you can adapt.

You may start your simulation with the pin already up, set by a declaration or at time 0: the model evaluates its comparator and undervoltage state at time 0 from VPIN and VREF, to the state a ramp of the pin from 0 V would leave, so a pin at 3.3 V gives the rail after T_ON and a pin at 8 V gives FLAG after T_FLAG_ON (`model/tb_start.sv`, row model_start).

The model steps the rail instead of charging it through the stack, has no hysteresis on the undervoltage release (the circuit has 110 to 114 mV), and leaves out the bias start-up; use the transistor netlist for those.
