SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp power startup wake loop eye dc model
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BLOCKS := bias_gm input_stage gain_stage output_driver
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

MODEL := build/model/ardband_amp.osdi

.PHONY: all test reduce-test signoff layout model parameters eye compression picture bias crossings stages sweeps prbs datasheet integration receiver clean

all: layout model
	rm -rf build/signoff/ardband_amp.sim.*
	for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/ardband_amp.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	tclsh scripts/results_table.tcl build/signoff/ardband_amp.sim.*/spec/values.csv

test: model reduce-test layout signoff

# the receive chain's benches at the typical corner, with the rows' own settings
RX_BENCHES := lim_sp lim_dc lim_swing rx_eye rx_overload

receiver: layout
	rm -rf build/signoff/ardband_rx.sim.*
	for bench in $(RX_BENCHES); do \
	  $(SIGNOFF) sim signoff/ardband_rx.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	tclsh scripts/results_table.tcl build/signoff/ardband_rx.sim.*/spec/values.csv

layout: $(BLOCKS:%=build/layout/%.gds) build/layout/ardband_amp.gds

# each script runs in build/layout and writes its own gds there
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

build/layout/ardband_amp.gds: layout/ardband_amp.tcl $(BLOCKS:%=build/layout/%.gds)

model: $(MODEL)

$(MODEL): model/ardband_amp.va
	mkdir -p build/model
	openvaf $< -o $@

# fitted parameters of every corner, committed for the model's users, outside CI
MODEL_CORNERS := tt ss_hot ss_cold ff_cold ff_hot

parameters: $(MODEL) layout
	for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim signoff/ardband_amp.toml model --corner $$corner --samples 0 \
	    --out build/parameters/$$corner || exit 1; \
	  cp build/model/parameters/$$corner.spice model/parameters/$$corner.spice || exit 1; \
	done
	tclsh model/sweep.tcl fit

# through the model at the committed parameters, outside CI
eye: $(MODEL)
	tclsh model/sweep.tcl eye

compression: $(MODEL)
	tclsh model/sweep.tcl compression

reduce-test:
	tclsh tests/all.tcl

signoff:
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# design runs at the specification's corner crossings, outside CI
CROSSINGS := ss_hot_res_low ff_hot_res_low ss_cold_res_low ff_cold_res_high

crossings:
	for corner in $(CROSSINGS); do \
	  for bench in sp startup restart wake loop; do \
	    $(SIGNOFF) sim crossings/ardband_amp.toml $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$corner.$$bench || exit 1; \
	  done; \
	done
	for corner in ss_cold ff_hot_res_low; do \
	  for ramp in 10m 1u; do \
	    $(SIGNOFF) sim crossings/ardband_amp.toml startup --corner $$corner --samples 0 --at ramp=$$ramp \
	      --out build/crossings/$$corner.ramp_$$ramp || exit 1; \
	    $(SIGNOFF) sim crossings/ardband_amp.toml startup --corner $${corner}_injector --samples 0 --schematic \
	      --at ramp=$$ramp --out build/crossings/$$corner.ramp_$$ramp.schematic || exit 1; \
	  done; \
	done

# 100 MHz compression stage by stage at each locked corner, both ranges, outside CI
STAGE_CORNERS := tt ss_hot ss_cold ff_cold ff_hot

stages: layout
	for corner in $(STAGE_CORNERS); do \
	  $(SIGNOFF) sim crossings/ardband_amp.toml stages --corner $$corner --samples 0 --at range_lo=0,1 \
	    --out build/stages/$$corner || exit 1; \
	done
	tclsh scripts/stages_table.tcl $(STAGE_CORNERS:%=build/stages/%)

# bias currents over 16 mismatch samples, outside CI
bias:
	for corner in tt ss_cold ff_cold; do \
	  $(SIGNOFF) sim crossings/ardband_amp.toml bias --corner $$corner --samples 16 --schematic \
	    --out build/bias/$$corner || exit 1; \
	done

# layout picture for the README, outside CI
PYTHON_EXE ?= python3
picture: build/layout/ardband_amp.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/layout.png 800

# datasheet tables and plots from the extracted layout, outside CI
# every deck loads the model's osdi, so it is built first
# parameters, eye and compression make the model's tables and the eye
# plot's waveforms, in that order
JOBS ?= 3
datasheet: layout model parameters eye compression
	command -v gnuplot > /dev/null || { apt-get update && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends gnuplot-nox; }
	tclsh scripts/datasheet.tcl -j $(JOBS)
	tclsh scripts/integration.tcl -j $(JOBS)

# power-down, mode changes, input pad and rejection alone, outside CI
integration: layout model
	command -v gnuplot > /dev/null || { apt-get update && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends gnuplot-nox; }
	tclsh scripts/integration.tcl -j $(JOBS)

sweeps:
	mkdir -p build/sweeps
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > build/sweeps/corner.spice
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > build/sweeps/.spiceinit
	for device in nfet pfet; do \
	  cp sweeps/$${device}_gmid.spice build/sweeps/ && \
	  (cd build/sweeps && ngspice -b $${device}_gmid.spice > $${device}_gmid.log 2>&1) || exit 1; \
	  sed -n 's/^sweep //p' build/sweeps/$${device}_gmid.log > build/sweeps/$${device}_gmid.txt; \
	  cat build/sweeps/$${device}_gmid.txt; \
	done

prbs:
	tclsh reduce/prbs7.tcl

clean:
	rm -rf build
