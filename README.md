# milldam-guard

milldam-guard is a supply protection switch for a power-management chip on IHP SG13G2. It passes an external supply of 3.0 to 3.6 V on the pin VPIN to an internal rail VRAIL at 10 mA with little drop, blocks +8 V and -5 V on the pin, and raises FLAG while it blocks an overvoltage. It uses only sg13_hv MOS, the kit's rhigh and rppd resistors, cap_cmim and the kit's diodes.

Three sg13_hv PMOS pass devices in series share the blocked voltage. A rhigh share ladder holds their midpoints N1 and N2 at thirds when the stack is off, each device's gate and n-well follow the higher of its two terminals through cross-coupled PMOS selectors, and every junction path to the substrate is limited by series rppd or blocked by a PMOS diode under reverse supply. When the switch is on, stacked NMOS pull-downs lower the gates, but never below a clamp referenced to the device's upper terminal, so no gate sees more than the sg13_hv limit. A hold string hung from P1's gate keeps the gates of P2 and P3 at fractions of the pin while the rail collapses after a trip, so the three devices share the pin at every instant.

```
 VPIN ──┬── P1 ── N1 ── P2 ── N2 ── P3 ──┬── VRAIL
        │  share ladder, hold string and holds, │
        │  selectors, clamps, pull-downs,       │
        │  pull-up, rail discharge (pass_stack) │
        │                    ▲ CON, BOOST, PUON, DISON
        ├─ ctl_clamp ─ VCTL ─┼─ bias ─ comparator ─ gate_driver ─ FLAG
        │                    │            ▲
        └─ divider (trim, hysteresis) ────┘◄── VREF
                    ▲ TRIM0, TRIM1
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VPIN | supply in | external pin: 3.0 to 3.6 V in operation, survives -5 V to +8 V |
| VRAIL | supply out | internal rail: VPIN less the drop when on, near 0 V when blocking an overvoltage |
| VSS | ground | ground and substrate |
| VREF | analog in | 1.20 V trip reference; it must lead the pin at power-up (at least 0.6 times VPIN until 1.2 V) |
| TRIM0, TRIM1 | static in | trip straps, pulled up to VCTL inside; both open is the mid code |
| FLAG | out | 0 to VCTL: high while the switch blocks an overvoltage |

Tying TRIM0 to VSS raises the trip by one step of about 40 mV, tying TRIM1 lowers it by two steps, and tying both lowers it by one. The straps are static.

## Results

RESULTS_TABLE

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45, Tcl 8.6, make, and the sign-off tool `signoff`, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the main bench (the whole function at the typical corner):

    make sim

Run the tests (the netlists, then the worst-device-voltage script's tests):

    make netlist test

`.ci/run` installs what is missing, builds the netlists, runs the tests, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending`, and ends with a line of passed and failed steps.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | the six leaf blocks as xschem schematics: pass_stack, gate_driver, ctl_clamp, bias, divider, comparator |
| `spice/milldam_guard.spice` | the top level, with the n-well diodes of the stack and the estimated wire loads |
| `benches/` | one ngspice deck for each row of the specification and of the project's own rows |
| `scripts/vmax.tcl` | the largest \|Vgs\|, \|Vds\| and \|Vgd\| of every sg13_hv device over a run |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | the design review, the design failures met and their fixes |

## Simulation settings

Every bench runs with backward Euler (`method=gear maxord=1`), `reltol=1e-4` and 1 nS from every node to ground. With higher orders ngspice 45 stops with "timestep too small" where a slow analog node crosses a logic threshold. Reverse-supply rows start from an operating point at -5 V: ngspice 45 cannot integrate the kit's n-well diode (ddnwpsub) through 0.255 V of forward bias, so negative ramps of the pin cannot be simulated (doc/failures.md).
