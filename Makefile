# gunradar mixer

CONFIG  := signoff/gunradar_mixer.toml
RECORD  := runs/recorded.toml
CORNER  ?= tt
BENCH   ?= twotone
PYTHON  ?= python3
SIGNOFF_RUN ?= build/signoff/gunradar_mixer/spec
CORE_RUN    ?= build/signoff/mixer_core/spec
BENCHES := twotone trim doppler flatness offset power noise headroom bias_loop gate_peak startup

.PHONY: test sim signoff lock gds recorded records plots tables docs datasheet clean

test:
	$(PYTHON) -m pytest tests -q

# one bench at one corner while working
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: gds
	signoff run $(CONFIG)
	signoff run signoff/mixer_core.toml

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# drawn core, built in CI before sign-off and never committed
gds: build/gds/mixer_core.gds

build/gds/mixer_core.gds: layout/mixer_core.py
	mkdir -p build/gds
	klayout -b -r layout/mixer_core.py -rd output=$@

# recorded runs, committed as text with the command that made them
recorded: runs/optable.txt runs/level.txt runs/gm.txt runs/trim_sweep.txt runs/settle.txt \
          runs/flatness.txt runs/lo.txt runs/cpu.txt runs/crossings.txt runs/coupling.txt \
          runs/headroom_extracted_schematic.txt runs/loops.txt runs/trim_bound.txt

CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot

runs/optable.txt:
	{ echo "# signoff sim $(RECORD) optable --schematic"; signoff sim $(RECORD) optable --schematic; } > $@

runs/level.txt:
	{ echo "# signoff sim $(RECORD) level --corner tt --schematic --at p_tone_dbm=-35,-30,-25,-20,-15"; \
	  signoff sim $(RECORD) level --corner tt --schematic --at p_tone_dbm=-35,-30,-25,-20,-15; } > $@

runs/gm.txt:
	{ echo "# signoff sim $(RECORD) gm --corner tt"; signoff sim $(RECORD) gm --corner tt; } > $@

runs/trim_sweep.txt:
	{ echo "# signoff sim $(CONFIG) twotone --corner tt --schematic --at trim_code=0,1,2,3,4,5,6,7"; \
	  signoff sim $(CONFIG) twotone --corner tt --schematic --at trim_code=0,1,2,3,4,5,6,7; } > $@

# the trim row's bound, from the analysis benches
runs/trim_bound.txt:
	{ echo "# signoff sim runs/analysis.toml trim_bound --corner tt --schematic -j 3 --at trim_code=0,4 --at p_tone_dbm=-25,-35"; \
	  signoff sim runs/analysis.toml trim_bound --corner tt --schematic -j 3 --at trim_code=0,4 --at p_tone_dbm=-25,-35; \
	  echo "# signoff sim runs/analysis.toml trim_bound_ideal --corner tt --schematic -j 3 --at gm_scale=1,0.5"; \
	  signoff sim runs/analysis.toml trim_bound_ideal --corner tt --schematic -j 3 --at gm_scale=1,0.5; \
	  echo "# signoff sim runs/analysis.toml trim_bound --corner tt --schematic -j 3 --at trim_code=1 --at aux_target_ua=0,20,40,80,185,370"; \
	  signoff sim runs/analysis.toml trim_bound --corner tt --schematic -j 3 --at trim_code=1 --at aux_target_ua=0,20,40,80,185,370; } > $@

runs/settle.txt:
	{ for corner in tt ss_cold; do \
	    echo "# signoff sim $(RECORD) settle --corner $$corner (window from 20 ns)"; \
	    signoff sim $(RECORD) settle --corner $$corner; \
	    echo "# signoff sim $(CONFIG) twotone --corner $$corner --schematic (window from 30 ns)"; \
	    signoff sim $(CONFIG) twotone --corner $$corner --schematic; \
	  done; } > $@

# load drop of the extracted core beside the schematic, nominal, then 30 mismatch samples
runs/headroom_extracted_schematic.txt: build/gds/mixer_core.gds
	{ echo "# signoff sim $(CONFIG) headroom --corner $(CORNERS) --samples 0 (extracted core)"; \
	  signoff sim $(CONFIG) headroom --corner $(CORNERS) --samples 0; \
	  echo "# signoff sim $(CONFIG) headroom --corner $(CORNERS) --samples 0 --schematic"; \
	  signoff sim $(CONFIG) headroom --corner $(CORNERS) --samples 0 --schematic; \
	  echo "# signoff sim $(CONFIG) headroom --corner $(CORNERS) --samples 30 (extracted core)"; \
	  signoff sim $(CONFIG) headroom --corner $(CORNERS) --samples 30; } > $@

# both bias loops: peaking, the load-drop loop's gain, power-up, extracted core
runs/loops.txt: build/gds/mixer_core.gds
	{ echo "# signoff sim runs/loops.toml bias_loop drop_loop_gain startup --corner $(CORNERS) (extracted core)"; \
	  signoff sim runs/loops.toml bias_loop drop_loop_gain startup --corner $(CORNERS); } > $@

# supply stepped from 1.62 to 1.98 V and back with the LO running, extracted core
runs/supply_step.txt: build/gds/mixer_core.gds
	{ echo "# signoff sim runs/loops.toml supply_step --corner tt,ss_cold (extracted core)"; \
	  signoff sim runs/loops.toml supply_step --corner tt,ss_cold; } > $@

runs/flatness.txt:
	{ echo "# signoff sim $(RECORD) flatness_pins"; signoff sim $(RECORD) flatness_pins; } > $@

runs/lo.txt:
	{ echo "# signoff sim $(RECORD) lo --schematic"; signoff sim $(RECORD) lo --schematic; } > $@

CROSSINGS := ss_hot_reslow,ss_cold_reslow,ff_cold_reshigh,ff_hot_reshigh

# operating point and LO edges probe devices by name, so they stay on the schematic
runs/crossings.txt: build/gds/mixer_core.gds
	{ echo "# signoff sim runs/crossings.toml optable lo --schematic --corner $(CROSSINGS)"; \
	  signoff sim runs/crossings.toml optable lo --schematic --corner $(CROSSINGS); \
	  echo "# exit status $$?"; \
	  echo "# signoff sim runs/crossings.toml flatness doppler twotone --corner $(CROSSINGS) (extracted core)"; \
	  signoff sim runs/crossings.toml flatness doppler twotone --corner $(CROSSINGS); \
	  echo "# exit status $$?"; \
	  echo "# signoff sim runs/crossings.toml bias_loop drop_loop_gain startup headroom --corner $(CROSSINGS) (extracted core)"; \
	  signoff sim runs/crossings.toml bias_loop drop_loop_gain startup headroom --corner $(CROSSINGS); \
	  echo "# exit status $$?"; \
	  echo "# signoff sim runs/crossings.toml headroom --corner ff_cold_reshigh,ff_hot_reshigh --samples 30 (extracted core)"; \
	  signoff sim runs/crossings.toml headroom --corner ff_cold_reshigh,ff_hot_reshigh --samples 30; \
	  echo "# exit status $$?"; } > $@

# LO coupling balance of the extracted core, C(ga, x) - C(gb, x) in fF
runs/coupling.txt: build/gds/mixer_core.gds
	signoff extract signoff/mixer_core.toml mixer_core > /dev/null
	{ echo "# signoff extract signoff/mixer_core.toml mixer_core && $(PYTHON) -m meas.coupling build/extracted/mixer_core.spice"; \
	  $(PYTHON) -m meas.coupling build/extracted/mixer_core.spice; } > $@

# CPU seconds of each bench at one corner, one ngspice thread each
runs/cpu.txt: build/gds/mixer_core.gds
	echo "# /usr/bin/time -f %U+%S signoff sim $(CONFIG) BENCH --corner tt, user+system seconds" > $@
	for bench in $(BENCHES); do \
	  /usr/bin/time -a -o $@ -f "$$bench cpu_s = %U+%S" signoff sim $(CONFIG) $$bench --corner tt > /dev/null; \
	done

# long records through the model fitted at tt, with transistor points beside them
RECORDS   := build/records
MODEL_FIT := $(RECORDS)/fit/spec/model/tt
LEVELS    := -25,-15,-10,-8,-6,-4

records: runs/model_level.txt runs/model_level_transistors.txt runs/model_response.txt \
         runs/model_iip3.txt runs/model_speed.txt

$(MODEL_FIT)/model_params.txt: build/gds/mixer_core.gds
	signoff sim $(CONFIG) model --corner tt --out $(RECORDS)/fit

runs/model_level.txt: $(MODEL_FIT)/model_params.txt
	$(PYTHON) -m meas.model_records level --fit $(MODEL_FIT) --out $@ --work $(RECORDS)/level

runs/model_response.txt: $(MODEL_FIT)/model_params.txt
	$(PYTHON) -m meas.model_records response --fit $(MODEL_FIT) --out $@ --work $(RECORDS)/response

runs/model_speed.txt: $(MODEL_FIT)/model_params.txt
	$(PYTHON) -m meas.model_records speed --fit $(MODEL_FIT) --out $@ --work $(RECORDS)/speed

runs/model_level_transistors.txt: build/gds/mixer_core.gds
	mkdir -p $(RECORDS)
	{ echo "# signoff sim runs/model.toml one_tone --corner tt -j 3 --at p_tone_dbm=$(LEVELS)"; \
	  signoff sim runs/model.toml one_tone --corner tt -j 3 --at p_tone_dbm=$(LEVELS); } > $(RECORDS)/one_tone.txt
	$(PYTHON) -m meas.model_records transistors --sim-output $(RECORDS)/one_tone.txt --out $@

runs/model_iip3.txt: build/gds/mixer_core.gds
	{ echo "# signoff sim $(CONFIG) model_iip3 --corner $(CORNERS) -j 5"; \
	  signoff sim $(CONFIG) model_iip3 --corner $(CORNERS) -j 5; } > $@

# pictures and tables of the docs, from the tt two-tone of `make sim` and the recorded runs
docs: plots tables

# needs matplotlib
plots: gds
	$(PYTHON) doc/plots.py build/signoff/gunradar_mixer.sim.twotone/spec/twotone/tt/twotone.dat
	klayout -b -r doc/layout_png.py

tables:
	$(PYTHON) doc/tables.py

# datasheet tables and plots from a whole sign-off run and the records (needs matplotlib)
datasheet:
	$(PYTHON) doc/datasheet.py --signoff-run $(SIGNOFF_RUN) --core-run $(CORE_RUN)

clean:
	rm -rf build
