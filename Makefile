# ==============================================================================
# Makefile  build, main job and tests of neper-quad
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIG        := signoff/neper_quad.toml
CORE_CONFIG   := signoff/nq_core.toml
DECODER_BUILD := build/decoder
LAYOUT_BUILD  := build/layout
VENV          := build/venv
WITH_VENV     := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
MAGIC         := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNERS       := tt slow fast

.PHONY: all venv decoder layout picture main test signoff settling crossings thd flow montecarlo plots noisecheck clean

all: venv decoder layout

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Trim decoder
# ------------------------------------------------------------------------------

decoder: $(DECODER_BUILD)/nq_trim_decode.spice

$(DECODER_BUILD)/nq_trim_decode.vvp: rtl/nq_trim_decode.sv rtl/nq_trim_decode_cosim.sv
	mkdir -p $(DECODER_BUILD)
	iverilog -g2012 -s nq_trim_decode_cosim -o $@ rtl/nq_trim_decode_cosim.sv rtl/nq_trim_decode.sv

# Every run folder is a different place, so the copy names the compiled RTL
# by its absolute path.
$(DECODER_BUILD)/nq_trim_decode.spice: cells/nq_trim_decode.spice $(DECODER_BUILD)/nq_trim_decode.vvp
	sed 's|"build/decoder/nq_trim_decode.vvp"|"$(CURDIR)/$(DECODER_BUILD)/nq_trim_decode.vvp"|' $< > $@
	grep -q '"$(CURDIR)/$(DECODER_BUILD)/nq_trim_decode.vvp"' $@

# ------------------------------------------------------------------------------
# Core layout
# ------------------------------------------------------------------------------

layout: $(LAYOUT_BUILD)/nq_core.spice

$(LAYOUT_BUILD)/nq_core.gds: layout/nq_core.tcl layout/common.tcl layout/trim_bridge.tcl layout/portamp.tcl layout/gilbert.tcl
	rm -rf $(LAYOUT_BUILD)
	mkdir -p $(LAYOUT_BUILD)
	$(MAGIC) layout/nq_core.tcl $(LAYOUT_BUILD) > $(LAYOUT_BUILD)/draw.log 2>&1
	test -s $@

$(LAYOUT_BUILD)/nq_core.spice: layout/extract.tcl $(LAYOUT_BUILD)/nq_core.gds
	$(MAGIC) layout/extract.tcl $(LAYOUT_BUILD) > $(LAYOUT_BUILD)/extract.log 2>&1
	grep -q '^.subckt nq_core' $@

# The committed picture of the core, doc/nq_core.png, is written here.
picture: $(LAYOUT_BUILD)/nq_core.gds
	$${PYTHON_EXE:-python3} layout/render.py $< doc/nq_core.png 480

# ------------------------------------------------------------------------------
# Main job, tests and sign-off
# ------------------------------------------------------------------------------

main: venv decoder layout
	$(WITH_VENV) signoff sim $(CONFIG) sweep --corner tt

test: venv decoder layout
	$(WITH_VENV) python -m pytest -q -p no:cacheprovider

signoff: venv decoder layout
	$(WITH_VENV) signoff run $(CORE_CONFIG)
	$(WITH_VENV) signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------

# The sweep bench at every corner as in CI, then again at the code that it
# chose with steps three times as long; the outputs must agree within 0.1% of
# span. The second run keeps the code, so that a trim landing one code away
# is not read as a settling error.
settling: venv decoder layout
	rm -rf build/settling
	mkdir -p build/settling
	$(WITH_VENV) signoff sim $(CONFIG) sweep --out build/settling/usual > build/settling/usual.log 2>&1
	for corner in $(CORNERS); do \
	  code=$$(sed -n 's/^trim_code = //p' build/settling/usual/spec/sweep/$$corner/command.log); \
	  NQ_STEP_SCALE=3 NQ_TRIM_CODE=$$code $(WITH_VENV) signoff sim $(CONFIG) sweep --corner $$corner \
	    --out build/settling/long/$$corner > build/settling/long.$$corner.log 2>&1 & \
	done; wait
	PYTHONPATH=python $(VENV)/bin/python -m nq.settling build/settling/usual build/settling/long

# Each block's shortest bench and the model bench at the crossings of the
# specification's ranges.
crossings: venv decoder layout
	$(WITH_VENV) signoff run signoff/macro/crossings.toml -j 4

# The whole-macro FM tone at tt and fast, 1.15 ms each, in build/signoff/thd.
thd: venv decoder layout
	$(WITH_VENV) signoff run signoff/macro/thd.toml -j 2

# The trim decoder through the stock flow, outside sign-off, in build/decoder/flow.
flow: venv
	PYTHONPATH=python $(VENV)/bin/python -m nq.decoder flow

# The production trim on 100 mismatch samples at tt, then their table and
# summary in build/montecarlo. The summary is written even where signoff
# fails, and the target keeps signoff's exit status.
montecarlo: venv decoder layout
	$(WITH_VENV) signoff run signoff/macro/montecarlo.toml -j 3; status=$$?; \
	PYTHONPATH=python $(VENV)/bin/python -m nq.montecarlo signoff/macro/montecarlo.toml \
	  build/signoff/montecarlo build/montecarlo && exit $$status

# The datasheet's curves in doc/, and the input impedance that its
# application section quotes. The histogram reads the samples of make
# montecarlo, and the THD and S/N curves the model bench's typical run.
MODEL_CURVES ?= build/signoff/neper_quad/spec/model/tt/model_curves.json

plots: venv decoder layout
	$(WITH_VENV) signoff sim signoff/macro/plots.toml scurve limiter_levels input --corner tt,slow,fast -j 3 --out build/plots
	PYTHONPATH=python $(VENV)/bin/python -m nq.plots draw-scurve signoff/macro/plots.toml build/plots doc/scurve.png
	PYTHONPATH=python $(VENV)/bin/python -m nq.plots draw-limiter signoff/macro/plots.toml build/plots doc/limiter.png
	PYTHONPATH=python $(VENV)/bin/python -m nq.plots draw-histogram signoff/macro/montecarlo.toml \
	  build/montecarlo/samples.csv doc/centre_histogram.png
	PYTHONPATH=python $(VENV)/bin/python -m nq.plots draw-model $(MODEL_CURVES) doc/model_curves.png

# The model's port noise against whole-macro transients at tt and fast with
# seeded noise sources at both port inputs, in build/noisecheck. The target
# fails where the two differ by more than 1 dB and twice the transient's
# spread. The trim code is the search's, or the one given as NQ_TRIM_CODE=N
# on the command line, which then holds at both corners.
noisecheck: venv decoder layout
	$(WITH_VENV) signoff sim signoff/macro/noisecheck.toml noisecheck --corner tt,fast -j 2 --out build/noisecheck

clean:
	rm -rf build
