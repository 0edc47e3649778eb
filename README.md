# captap

captap is a self-calibrating semi-digital FIR reconstruction DAC for IHP SG13G2 at 1.2 V. It takes the 1-bit stream of a microcontroller's delta-sigma modulator at 20 MHz and turns it into a differential voltage. A six-stage shift register drives six PMOS current taps weighted 16:79:156:156:79:16 (502 units of 0.5 uA), which sum in the virtual grounds of a fully differential transimpedance amplifier. The filtering happens in the current domain, before any analog filter. Because the taps are symmetric and even in number, the response has a zero at fs/2 (10 MHz), and its depth is set only by the mismatch inside the pairs (0,5), (1,4) and (2,3). After reset a successive-approximation loop trims every tap against a reference branch of its nominal weight, so that the notch is deep.

```
 din --> shift register (6) --d[5:0]--> tap0 tap1 tap2 tap3 tap4 tap5 --sump/sumn--> TIA (ota, Rf, Cf) --> outp/outn
            cal controller --trim[29:0], cal[5:0]-->  |  (cal switch of each tap)
                 ^     +--ref_en[2:0], int_rst--> calpath: Cint, reset, branches 16/79/156 <-- ical
                 +------------ cmp <-- comparator (preamplifier + StrongARM) <-- ical, vr
 iref --> bias (cascoded mirrors) --> vbp vbpc vbn vbnc, amplifier and comparator bias, vr, vcm
```

## Results

RESULTS_TABLE

## Running it

The sign-off needs `signoff`, the project's sign-off tool, on the PATH, with ngspice 45, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | builds the logic for d_cosim and runs the measurement scripts' tests |
| `signoff run signoff/dac.toml` | the sign-off: every bench at every corner, the mismatch samples and the planted faults |

`bash .ci/run` does both from a clean tree and prints the open items.

## Interface

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 10 uA reference current into the chip |
| clk | input | 20 MHz clock; the register moves on the rising edge, the taps on the falling edge |
| rst_n | input | asynchronous reset, released on the clock; calibration starts two clocks after release |
| din | input | 1-bit stream, sampled on the rising edge |
| outp, outn | output | differential output, 0.80 V peak to peak at full scale around vcm (0.50 V), loads up to 2 pF each |
| done | output | calibration finished; the output is valid from the next falling edge |

rst_n must stay low until at least 5 us after the supply and the reference current are valid. The bias lines settle within that time at every corner, and a calibration that starts earlier freezes trim codes taken against a bias that is still moving.

## Layout of the tree

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `bias`, `tap`, `ota`, `comparator`, `calpath`, and the levels `tia` and `dac` |
| `rtl/` | `dac_logic.sv`, the shift register and the calibration controller |
| `benches/` | ngspice decks, the whole-circuit harness and the d_cosim wrapper of the logic |
| `scripts/` | measurements that the decks' post scripts run: impulse weights, tap error, notch, full scale, stream error, first valid cycle, settling and start-up |
| `tests/` | pytest tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the locked limits, the configuration and the list of open items |
| `doc/` | the design review and the design failures met on the way |
