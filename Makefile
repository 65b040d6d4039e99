# midband-rx

CONFIG := signoff/midband_rx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_cold
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/rx_core.gds
MERGED := build/merged/rx_core.spice
RX_CORE_SCHEMATIC := spice/rx_core.sp spice/lnta_fb.sp spice/lnta_gm.sp spice/mixer_sb.sp spice/lo_drv.sp
PLOT_RUNS := build/plot_runs
PLOT_TRAN := $(CORNERS:%=$(PLOT_RUNS)/rx_tran_%.log)
PLOT_S11 := $(CORNERS:%=$(PLOT_RUNS)/rx_s11_%.log)
PLOT_LOOP := $(PLOT_RUNS)/tia_loop_tt.log $(PLOT_RUNS)/tia_loop_ss_hot.log
PLOT_INPUTS := $(MERGED) $(CONFIG) $(wildcard spice/*.sp) bench/ports.inc

.PHONY: all tran bench iip3 recovery modes-tran mode-step poles iq-switch currents model-gain model-iip3 model-noise model-modes model-gain-modes layout extract merged plot-data plots ctrl-flow unit test lock clean

all: tran

# main job: the channel transient at one corner
tran: $(MERGED)
	signoff sim $(CONFIG) rx_tran --corner $(CORNER)

# any one bench, for example make bench BENCH=tia_loop CORNER=ss_cold
bench: $(MERGED)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# out-of-band IIP3 at typical
iip3: $(MERGED)
	signoff sim $(CONFIG) rx_iip3 --corner tt

# gain recovery after LO_EN rises, slowest and fastest corners side by side
recovery: $(MERGED)
	signoff sim $(CONFIG) lo_on --corner ss_cold,ff_cold -j 2 --out build/recovery

# the channel transient at tt in BW20 and BW80, side by side; signoff sim exits 1 in a mode
# because the default mode's figures are not printed there, so the mode's own figures are checked
modes-tran: $(MERGED)
	rm -rf build/modes_tran
	signoff sim signoff/modes.toml rx_tran --corner tt --at bw=20,80 -j 2 --out build/modes_tran > build/modes_tran.log 2>&1 || true
	@cat build/modes_tran.log
	@grep -q "gain_bw20_db=" build/modes_tran.log && grep -q "gain_bw80_db=" build/modes_tran.log

# settling after each change of baseband mode, in test mode, slowest and fastest corners
mode-step: $(MERGED)
	signoff sim signoff/modes.toml mode_step --corner ss_hot,ff_cold -j 2 --out build/mode_step

# readings outside the sign-off: TIA poles with the mixer R_S in every mode, switching I/Q currents
poles: $(MERGED)
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) tia_poles --corner $$corner --at bw=20,40,80 -j 3 --out build/poles_$$corner || exit 1; \
	done

iq-switch: $(MERGED)
	signoff sim $(CONFIG) iq_switch --corner tt --samples 20

# inverter currents read by device name, which only the schematic has
currents:
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) rx_bias --corner $$corner --schematic --out build/currents_$$corner || exit 1; \
	done

# Model sweeps at every corner, with the parameters that model_check wrote in its run folder.
# A corner without them gets its model_check run first.
MODEL_PARAMS = build/model_check_$(1)/spec/model_check/$(1)/model.params

model-gain model-iip3 model-noise: $(MERGED)
	for corner in $(CORNERS); do \
	    params=$(call MODEL_PARAMS,$$corner); \
	    test -s $$params || signoff sim $(CONFIG) model_check --corner $$corner --out build/model_check_$$corner; \
	    tclsh scripts/model_runs.tcl $(@:model-%=%) -corner $$corner -params $$params -out build/model || exit 1; \
	done

# model_check at tt in the BW20 and BW80 modes, two at a time, then the model's gain curve in each
# mode from those parameters. model-gain-modes runs a mode's model_check first where its
# parameters are missing. signoff names the run folder after the mode's value, for example
# tt_bw_20.0.
MODE_EDGES := 20 80
MODE_PARAMS = build/model_check_tt_bw$(1)/spec/model_check/tt_bw_$(1).0/model.params
MODE_RUNS := $(MODE_EDGES:%=build/model_check_tt_bw%.log)
MODE_MISSING = $(strip $(foreach edge,$(MODE_EDGES),$(if $(wildcard $(call MODE_PARAMS,$(edge))),,build/model_check_tt_bw$(edge).log)))

model-modes: $(MERGED)
	rm -f $(MODE_RUNS)
	$(MAKE) -j2 $(MODE_RUNS)

model-gain-modes: $(MERGED)
	$(if $(MODE_MISSING),rm -f $(MODE_MISSING) && $(MAKE) -j2 $(MODE_MISSING))
	for edge in $(MODE_EDGES); do \
	    tclsh scripts/model_runs.tcl gain -corner tt -bw $$edge -params $(call MODE_PARAMS,$$edge) -out build/model || exit 1; \
	done

# Each mode run keeps its log and wall time beside its folder, named only once the run has
# printed its figures and written its parameters. signoff sim exits 1 in a mode whatever the
# figures, because the default mode's project rows (gain_err_40m_db, gain_err_200m_db) are not
# printed there, so its exit status is not read.
$(MODE_RUNS): build/model_check_tt_bw%.log:
	rm -rf build/model_check_tt_bw$* $@
	@echo "signoff sim model_check at tt, bw=$*"
	@start=$$(date +%s); \
	signoff sim $(CONFIG) model_check --corner tt --at bw=$* --out build/model_check_tt_bw$* > $@.part 2>&1; \
	if grep -q "gain_err_bw$*_5b_db=" $@.part && test -s $(call MODE_PARAMS,$*); then \
	    echo "wall time $$(( $$(date +%s) - start )) s" >> $@.part; mv $@.part $@; grep "gain_err_db=" $@; \
	else tail -20 $@.part; echo "signoff sim model_check --at bw=$* failed, see $@.part" >&2; exit 1; fi

# drawn core, from its script
layout: $(LAYOUT)

$(LAYOUT): layout/rx_core.tcl layout/lnta.tcl layout/mixer_lo.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/rx_core.tcl </dev/null > magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "layout script wrote no $@" >&2; exit 1; }

extract: $(LAYOUT)
	signoff extract signoff/rx_core.toml rx_core

# Simulate rx_core from Magic's extraction with each parallel set of fingers
# merged back into its schematic device. Matched one-finger instances stay apart.
merged: $(MERGED)

$(MERGED): $(LAYOUT) scripts/merge_fingers.tcl $(RX_CORE_SCHEMATIC)
	signoff extract signoff/rx_core.toml rx_core
	tclsh scripts/merge_fingers.tcl -extracted build/extracted/rx_core.spice -out $@ $(RX_CORE_SCHEMATIC)

# runs the datasheet plots read, two at a time whatever -j was given
plot-data:
	$(MAKE) -j2 $(PLOT_TRAN) $(PLOT_S11) $(PLOT_LOOP)

# Each run keeps its log beside its folder. The log gets its name only when
# the run ends well, so that an interrupted run is made again.
$(PLOT_TRAN): $(PLOT_RUNS)/rx_tran_%.log: bench/rx_tran.sp $(PLOT_INPUTS)
	$(call plot_run,rx_tran,$*)
$(PLOT_S11): $(PLOT_RUNS)/rx_s11_%.log: bench/rx_s11.sp $(PLOT_INPUTS)
	$(call plot_run,rx_s11,$*)
$(PLOT_LOOP): $(PLOT_RUNS)/tia_loop_%.log: bench/tia_loop.sp $(PLOT_INPUTS)
	$(call plot_run,tia_loop,$*)

define plot_run
	rm -rf $(PLOT_RUNS)/$(1)_$(2) $@
	mkdir -p $(PLOT_RUNS)
	@echo "signoff sim $(1) at $(2)"
	@start=$$(date +%s); \
	if signoff sim $(CONFIG) $(1) --corner $(2) --out $(PLOT_RUNS)/$(1)_$(2) > $@.part 2>&1; then \
	    echo "wall time $$(( $$(date +%s) - start )) s" >> $@.part; mv $@.part $@; \
	else tail -20 $@.part; echo "signoff sim $(1) --corner $(2) failed, see $@.part" >&2; exit 1; fi
endef

# picture of the drawn core, then the datasheet plots from the runs and the model
plots: $(LAYOUT)
	klayout -zz -r scripts/layout_view.rb -rd gds=$(LAYOUT) -rd png=doc/rx_core.png \
	    -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd width=900 -rd height=600
	tclsh scripts/plots.tcl -runs $(PLOT_RUNS) -model build/model -data build/plots -doc doc

# rx_ctrl through the stock flow, with its slack and routing figures
ctrl-flow:
	tclsh scripts/ctrl_flow.tcl -dir build/ctrl_flow

unit:
	tclsh tests/all.tcl

# the whole sign-off on every configuration, with the unit tests beside it
# The channel's configuration gets more lanes than cores, because signoff starts its benches in
# the order of the locked rows and the IIP3 transient would otherwise wait for model_check. The
# crossings and the modes, which hold only short benches, run at a lower priority, so that the
# channel's long transients, which end the run, keep their cores.
SIGNOFF_JOBS := midband_rx=12 crossed=3 rx_core=2 modes=2
SIGNOFF_BACKGROUND := crossed modes

test: $(LAYOUT) $(MERGED)
	tclsh scripts/check_all.tcl -jobs "$(SIGNOFF_JOBS)" -background "$(SIGNOFF_BACKGROUND)" $(CONFIGS)

lock:
	signoff lock

clean:
	rm -rf build
