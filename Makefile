# ==============================================================================
# Makefile  build, main job and tests of neper-quad
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIG        := signoff/neper_quad.toml
DECODER_BUILD := build/decoder
VENV          := build/venv
WITH_VENV     := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

.PHONY: all venv decoder main test signoff clean

all: venv decoder

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# trim decoder
# ------------------------------------------------------------------------------

decoder: $(DECODER_BUILD)/nq_trim_decode.spice

# abc can hang when TERM is unset and TMPDIR is long, so TMPDIR is set here.
$(DECODER_BUILD)/nq_trim_decode.json: rtl/nq_trim_decode.sv rtl/synth.tcl
	mkdir -p $(DECODER_BUILD)
	TMPDIR=/tmp yosys -q -l $(DECODER_BUILD)/synth.log -p "tcl rtl/synth.tcl $(DECODER_BUILD)"

$(DECODER_BUILD)/nq_trim_decode.spice: $(DECODER_BUILD)/nq_trim_decode.json python/nq/decoder_netlist.py
	python3 python/nq/decoder_netlist.py $< $@

# ------------------------------------------------------------------------------
# main job, tests and sign-off
# ------------------------------------------------------------------------------

main: venv decoder
	$(WITH_VENV) signoff sim $(CONFIG) sweep --corner tt

test: venv decoder
	$(WITH_VENV) python -m pytest -q -p no:cacheprovider

signoff: venv decoder
	$(WITH_VENV) signoff run $(CONFIG)

clean:
	rm -rf build
