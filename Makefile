# ==============================================================================
# Makefile                      umafvf build, simulation and sign-off targets
# ==============================================================================

CONFIG  := signoff/umafvf.toml
CORNER  ?= tt
BENCHES := function dc load_step psrr loop_fvf loop_buffer loop_outer \
           startup bias_start quiescent
BLOCKS  := bias_block control_block core_block gate_range pass_device
TYPICAL := function dc load_step psrr quiescent startup bias_start

CROSSING_CORNERS := ss_cold_high_vin ff_hot_low_vin ss_cold_low_rc ff_hot_high_rc
CROSSING_BENCHES := function dc load_step bias_block control_block core_block gate_range

.PHONY: all typical test signoff netlists crossings layout extracted picture $(BENCHES) $(BLOCKS)

all: netlists test

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------
netlists: cells/umafvf_cap.spice

cells/umafvf_cap.spice: cells/umafvf_cap.tcl
	tclsh $<

# ------------------------------------------------------------------------------
# Layout of the FVF core: make layout [K=8|10|20|40]
# ------------------------------------------------------------------------------
# Always rebuilt, because K is not a file that make can date. Magic exits with
# status 0 after a script error, so the log and the GDS are checked as well.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@rm -rf build/layout && mkdir -p build/layout
	@cd build/layout && K=$(K) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/umafvf_core.tcl > magic.log 2>&1 \
	    && ! grep -q '^Error' magic.log && test -s umafvf_core.gds \
	    || { grep -i error magic.log; echo "layout: Magic failed, see build/layout/magic.log"; exit 1; }
	@grep '^umafvf_core:' build/layout/magic.log

# picture of the drawn core for the documents
picture: layout
	$(PYTHON_EXE) layout/render.py build/layout/umafvf_core.gds doc/umafvf_core.png

# ------------------------------------------------------------------------------
# Extracted core for the benches, its fingers merged
# ------------------------------------------------------------------------------
# layout/extract.toml names no extracted netlist, because signoff extract
# would check the one named before writing the new one. The benches need the
# merged netlist, so they rebuild it when the core or its script changes.
EXTRACTED := build/extracted/umafvf_core.merged.spice
CORE      := $(wildcard cells/umafvf_core.spice cells/umafvf_output.spice \
                        cells/umafvf_buffer.spice cells/umafvf_zload.spice \
                        layout/umafvf_core.tcl layout/umafvf_pass.tcl \
                        layout/merge_fingers.tcl)

$(EXTRACTED): $(CORE)
	$(MAKE) extracted

extracted: layout
	rm -f build/extracted/umafvf_core.merged.spice
	signoff extract layout/extract.toml umafvf_core
	tclsh layout/merge_fingers.tcl build/extracted/umafvf_core.spice \
	    build/extracted/umafvf_core.merged.spice

# ------------------------------------------------------------------------------
# Main job: the whole regulator at the typical corner
# ------------------------------------------------------------------------------
# Every bench runs and prints its figures; the target then fails if any bench
# missed a row or could not run, and names those benches.
typical: netlists $(EXTRACTED)
	@missed=""; \
	for bench in $(TYPICAL); do \
	    signoff sim $(CONFIG) $$bench --corner tt || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "typical: a row missed or a bench failed in:$$missed"; exit 1; fi

# ------------------------------------------------------------------------------
# Tests of the measurements
# ------------------------------------------------------------------------------
test:
	tclsh tests/all.tcl

# ------------------------------------------------------------------------------
# One bench at one corner: make load_step CORNER=ss_cold
# ------------------------------------------------------------------------------
$(BENCHES) $(BLOCKS): netlists $(EXTRACTED)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff: netlists $(EXTRACTED)
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Crossings, outside sign-off; results go to build/crossings.txt
# ------------------------------------------------------------------------------
crossings: netlists $(EXTRACTED)
	@mkdir -p build
	@for corner in $(CROSSING_CORNERS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner; \
	    done; \
	done 2>&1 | tee build/crossings.txt
