# ------------------------------------------------------------------------------
# Makefile  build, simulate and sign off the bandpass biquad
# ------------------------------------------------------------------------------

SIGNOFF  ?= signoff
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
AC_LOG   := build/signoff/biquad.sim.ac/spec/ac/tt/run.log
CHANNEL_AC_LOG := build/signoff/channel.sim.ac/spec/ac/tt/run.log
STAGGER_LOG    := build/signoff/channel.sim.stagger/spec/stagger/tt/run.log

.PHONY: all filter channel channel-crossings channel-stagger decoder check-decoder logic flow layout layout-plot blocks-plot macro-plot signoff core-run model margins crossings thd-sweep iref-sweep psrr-sources pytest test readme datasheet plot clean

# ------------------------------------------------------------------------------
# Filter at typical
# ------------------------------------------------------------------------------
all: layout filter

filter:
	$(SIGNOFF) sim signoff/biquad.toml ac --corner tt
	@echo
	@grep '^code ' $(AC_LOG)

# Fourth-order channel at typical, and its staggered tuning for the record
channel:
	$(SIGNOFF) sim signoff/channel.toml ac --corner tt
	@echo
	@grep '^code ' $(CHANNEL_AC_LOG)

# The channel's short benches at every crossing, judged by its rows
CROSSING_NAMES = $(shell $(PYTHON) -c "import tomllib; print(','.join(corner['name'] for corner in tomllib.load(open('benches/crossing_corners.toml', 'rb'))['corner']))")

channel-crossings: layout
	$(SIGNOFF) sim benches/channel_crossings.toml ac select dc psrr --corner $(CROSSING_NAMES)

channel-stagger:
	$(SIGNOFF) sim signoff/channel.toml stagger --corner tt
	@echo
	@grep '^stagger ' $(STAGGER_LOG)

# ------------------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------------------
decoder:
	synth/build_decoder.sh

# The committed netlist must be what its generator writes today
check-decoder:
	synth/build_decoder.sh build/decoder/decoder.spice
	cmp cells/decoder.spice build/decoder/decoder.spice

# Function and power-up benches on every decoder netlist, and the stock flow
logic:
	$(SIGNOFF) sim signoff/biquad.toml logic --corner tt

flow:
	$(SIGNOFF) sim signoff/biquad.toml flow --corner tt

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Needs a Python with the klayout module, $PYTHON_EXE where it is set
BLOCKS   := core bias outmirror
MAGIC_RC := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc

# The blocks, then the macro around them and its LEF abstract, written by Magic
layout:
	@for block in $(BLOCKS) biquad; do \
	  $(KLAYOUT_PYTHON) layout/$$block.py build/layout/$$block.gds || exit 1; \
	done
	GDS=build/layout/biquad.gds CELL=biquad LEF=build/layout/biquad.lef \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lef.tcl > build/layout/lef.log 2>&1 \
	  || { tail -20 build/layout/lef.log; exit 1; }
	@grep -q '^END LIBRARY' build/layout/biquad.lef || { echo "layout: no LEF written"; exit 1; }

layout-plot: layout
	$(KLAYOUT_PYTHON) doc/plot_layout.py build/layout/core.gds doc/layout_core.png

# The three blocks side by side at one scale
blocks-plot: layout
	$(KLAYOUT_PYTHON) doc/plot_blocks.py doc/layout_blocks.png $(foreach block,$(BLOCKS),build/layout/$(block).gds)

# The macro, and its pin table from the LEF into README and the datasheet
macro-plot: layout
	$(KLAYOUT_PYTHON) doc/plot_layout.py build/layout/biquad.gds doc/layout_macro.png 1000

# ------------------------------------------------------------------------------
# Sign-off and own tests
# ------------------------------------------------------------------------------
signoff: check-decoder layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# Core block run at every corner: C_ab, C_a, C_b, gm and admittance to vss.
# No row reads these figures, so the whole run leaves the bench out.
core-run:
	$(SIGNOFF) sim signoff/biquad.toml core

# Model bench at typical: block runs, the filter in its fixture, .noise and
# the model's figures beside the transistors'. Needs numpy and scipy.
model:
	$(SIGNOFF) sim signoff/biquad.toml model --corner tt

# Saturation margins at every corner and crossing, on the schematic because the
# bench probes devices by name
margins:
	$(SIGNOFF) sim benches/crossings.toml margins --schematic

# Every bench once at each crossing, recorded in doc/crossings.rst
crossings:
	$(PYTHON) doc/crossings.py

# THD against input amplitude at tt and ff_cold, recorded in doc/thd_amplitude.rst
thd-sweep: layout
	$(PYTHON) doc/sweep_thd.py

# f0, Q and gain of codes 0 to 5 against iref at tt, recorded in doc/f0_iref.rst
iref-sweep: layout
	$(PYTHON) doc/sweep_iref.py

# Supply rejection of one section against the source at in, at tt and at the
# corner with the lowest psrr_alone_db in PSRR_RUN, recorded in
# doc/psrr_sources.rst. PSRR_RUN defaults to the last whole run's psrr logs.
PSRR_RUN ?= build/signoff/biquad/spec/psrr

psrr-sources: layout
	$(PYTHON) doc/sweep_sources.py $(PSRR_RUN)

pytest:
	$(PYTHON) -m pytest -q tests

test: signoff core-run pytest

# ------------------------------------------------------------------------------
# Datasheet tables and curves
# ------------------------------------------------------------------------------
# Both read the last whole run (RUN) and the crossing run; the curves need
# matplotlib.
RUN          ?= build/signoff/biquad/spec
CHANNEL_RUN  ?= build/signoff/channel/spec
RUN_NAME     ?= whole run of $(shell date +%F)
CROSSING_RUN ?= crossing run of $(shell date +%F)

# Copies the table of the last whole run into README.md and the datasheet
readme:
	$(PYTHON) doc/readme_table.py $(RUN)/table.md README.md doc/datasheet.rst
	$(PYTHON) doc/pin_table.py build/layout/biquad.lef README.md doc/datasheet.rst
	$(PYTHON) doc/readme_table.py --name "channel results" $(CHANNEL_RUN)/table.md README.md doc/datasheet.rst

datasheet: readme
	$(PYTHON) doc/corner_table.py $(RUN) "$(RUN_NAME)" doc/f0_corners.rst doc/f0_corners.png
	$(PYTHON) doc/plot_response.py $(RUN)/ac/tt "Bandpass response at tt, extracted macro, $(RUN_NAME)" doc/response_tt.png
	$(PYTHON) doc/plot_noise.py $(RUN)/model/tt/noise_density.csv "Output noise at code 0, tt, extracted macro, $(RUN_NAME)" doc/noise_tt.png
	$(PYTHON) doc/model_table.py $(RUN) "$(RUN_NAME)" doc/model_table.rst
	$(PYTHON) doc/crossing_summary.py build/crossings "$(CROSSING_RUN)" doc/crossing_summary.rst
	$(PYTHON) doc/channel_table.py $(CHANNEL_RUN) "$(RUN_NAME)" doc/channel_bands.rst
	$(PYTHON) doc/plot_response.py $(CHANNEL_RUN)/ac/tt "Channel response at tt, extracted macro, $(RUN_NAME)" doc/channel_response_tt.png
	$(PYTHON) doc/plot_noise.py $(CHANNEL_RUN)/model/tt/noise_density.csv "Channel output noise at code 0, tt, extracted macro, $(RUN_NAME)" doc/channel_noise_tt.png
	$(PYTHON) doc/model_table.py --channel $(CHANNEL_RUN) "$(RUN_NAME)" doc/channel_model_table.rst

# Response of codes 0 to 5 at typical from a run of the ac bench alone
plot: filter
	$(PYTHON) doc/plot_response.py $(dir $(AC_LOG)) "Bandpass response at tt, extracted macro" doc/response_tt.png

clean:
	rm -rf build
