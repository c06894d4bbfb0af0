# afring

afring extracts the eight-parameter compact MOSFET model of Katto 2006 ("A compact and accurate MOSFET model with simple expressions for linear, saturation and sub-threshold regions") from the PSP devices of the IHP SG13G2 kit, adds a body factor and a charge model, plays the model back through Verilog-A in the kit's cells and writes Liberty with both model sets. It will invert ring-oscillator frequencies into a VT shift and a mobility factor. Every number comes from the project's own ngspice runs.

## Set-up

On a fresh machine of this project's kind, two commands do all the set-up:

```sh
make extract    # installs afring, sweeps the LV devices at tt and prints the held-out error histograms
make test       # installs afring, compiles the Verilog-A model, runs the unit tests and signs off the extraction, the ring, the sample libraries and the timed paths
```

`make extract` writes `build/models/tt/DEVICE.json`, `reports/extract-tt.md`, and the rows of `signoff/pending` for geometries that miss a bound. `make charge` fits the charge model on C-V runs and writes `reports/charge-tt.md`, `make osdi` compiles `veriloga/katto_mos.va`, `make ring` runs the 11-stage ring of `sg13g2_inv_1` and its DC transfer with PSP and with the compact model and writes `reports/ring-tt.md`, and `make liberty-sample` writes the sample libraries of both model sets under `build/liberty/sample/`, with `sg13g2_inv_1` and `sg13g2_dfrbp_1` (`make liberty-sample-update` renews the committed copies under `liberty/sample/` and `reports/liberty-tt.md`). `make liberty` builds the full tables of the seven cells (`sg13g2_inv_1`, both `sg13g2_dfrbp` flip-flops, the scan flip-flop `sg13g2_sdfbbp_1`, the latches `sg13g2_dlhq_1` and `sg13g2_dllrq_1` and the clock gate `sg13g2_slgcp_1`), their constraints on the kit's 4x4 grid, on all cores, maps `designs/gated_latch.v` onto both libraries with Yosys and adds the tables to the same report. `make constraints-slow` searches the setup and hold of `sg13g2_dllrq_1` and `sg13g2_dfrbp_1` at the slowest data slew of the kit's grid with both model sets, and the next `make liberty-sample-update` reports them. Set `WORKERS=2` to use two workers, and `CORNER=ss` for another MOS corner of `cornerMOSlv.lib`. `python3 -m afring paths` times the register-to-register paths of `designs/pipeline.v` and of its form with buffered clock and data, `designs/pipeline_buffered.v`, and the paths from each input port of `designs/ports.v` through one inverter into cell pins, with OpenSTA and each sample library against PSP transients, writes and reads back the SDF and maps `designs/counter.v` with Yosys (`reports/paths-tt.md`). After `pip install -e ".[plot]"`, `python3 -m afring plot` draws the model against PSP for every geometry under `build/plots/`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread per run |
| the IHP SG13G2 kit under `$PDK_ROOT` | PSP models and `.spiceinit` |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| OpenVAF | compiles the Verilog-A model for ngspice |
| OpenSTA, Yosys | read every written library; OpenSTA times the paths of `designs/pipeline.v`, `designs/pipeline_buffered.v` and `designs/ports.v` and reads back an SDF, and Yosys maps a small design onto each library |
| Python 3.11 with numpy, scipy, lmfit | extraction; pytest and spicelib for the tests |

`signoff run signoff/extract.toml` runs the extraction as a command bench and judges its held-out errors against the locked limits, `signoff run signoff/ring.toml` judges the ring period, peak current and trip point of the compact model against PSP at five supplies, and `signoff/sample_psp.toml` and `signoff/sample_katto.toml` judge the sample libraries against fresh PSP runs and the kit's tables, and the compact library's setup, hold, recovery and removal against fresh PSP searches, and `signoff/paths.toml` judges the timed paths, the SDF read-back and the mapping. A verdict of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, the list of what is not met yet. That list must be empty before a release.

## Documents

The user guide is `doc/guide.rst`, and the findings of the design review with the tests that cover them are in `doc/design_review.rst`.
