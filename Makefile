# fandcf -- jobs.  Every simulation goes through the sign-off tool's simulator set-up
# (signoff sim: one bench, one corner, kit models without the .lib call).
#   make walk                  the walk curve at typical (table build/walk_tt.txt, docs/*.png)
#   make layout                the drawn blocks' GDS from their Magic scripts (build/layout/),
#                              then COMP2's extraction with its fingers merged
#   make layout-gds            the GDS alone (a layout fault's build)
#   make test                  the walk script's tests, the layout, then the sign-off runs:
#                              mix and comp2 (drc, lvs, pex, block row), then the whole IP
#   make deps                  installs what the jobs use from Debian's packages, where missing
#                              (tclsh with tcltest, patch, gnuplot); walk and test call it
#   make sim BENCH=x CORNER=y  one bench at one corner while designing
#   make signoff               the sign-off run alone
#   make release               signoff run --release of mix, comp2 and fandcf, each verdict
#   make cpu-table RUN=...     docs/cpu.md, the CPU minutes of the last sign-off runs
#   make plots                 the datasheet's plots from the last runs
#   make layout-png            the layout pictures docs/layout_*.png from the built GDS
#   make model                 the Verilog-A model, compiled by OpenVAF (build/model/fandcf.osdi);
#                              signoff loads it in every run ([spice] osdi)
#   make model-params          the model's cards model/params_CORNER.spice from the modelfit
#                              bench at the locked corners (generated files, committed; the
#                              model bench's row model_card_drift holds them to its own fit)
#   make model-sweeps          the datasheet's model sweeps with their transistor points
#                              (docs/model_*.png, build/model/sweeps/summary.txt); the walk
#                              at every corner from make test's sign-off run or from
#   make walk-corners          the walk bench at the locked corners
#   make floorplan             block outlines, cells/routes.spice (generated) and docs/floorplan.png
#   make crossings             the blocks' shortest benches at the crossings of the ranges (outside
#                              CI; crossings/crossings.toml), tables into docs/review.md
#   make trade                 noise at ss_hot against idle current, scaled groups (docs/ds_trade.png)
#   make power-table PRUN=...  the datasheet's power table from a sign-off run's power and enable benches
CONFIG  := signoff/fandcf.toml
BENCH   ?= walk
CORNER  ?= tt
SIMDIR   = build/signoff/fandcf.sim.$(BENCH)/spec/$(BENCH)/$(CORNER)

.PHONY: cpu-table deps layout layout-gds layout-png model model-params model-sweeps walk-corners walk test unit signoff signoff-blocks signoff-mix signoff-comp2 release sim plots clean

# Debian packages the jobs use; ngspice, signoff and the kit come with the machine.
DEPS_CMDS := tclsh patch gnuplot
deps:
	@missing=""; for c in $(DEPS_CMDS); do command -v $$c >/dev/null || missing="$$missing $$c"; done; \
	if [ -n "$$missing" ]; then \
	  echo "installing:$$missing"; \
	  export DEBIAN_FRONTEND=noninteractive; \
	  apt-get update -qq && apt-get install -y -qq tcl patch gnuplot-nox >/dev/null || exit 1; \
	fi; \
	for c in $(DEPS_CMDS); do command -v $$c >/dev/null || { echo "missing after install: $$c"; exit 1; }; done
	@# the machine's own tools, which no package installs
	@for c in ngspice magic openvaf signoff; do command -v $$c >/dev/null || { echo "missing: $$c (comes with the machine)"; exit 1; }; done

WALKDIR := build/signoff/fandcf.sim.walk/spec/walk/tt

# ---- layout: each drawn block's Magic script writes build/layout/BLOCK.gds; the log is
# searched for Magic's errors, and a missing GDS fails the job
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := mix comp2

layout-gds:
	@mkdir -p build/layout
	@# the merged netlist belongs to the drawing being replaced
	@rm -f build/layout/comp2.merged.spice
	@for b in $(DRAWN); do \
	  rm -f build/layout/$$b.gds; \
	  $(MAGIC) layout/$$b.tcl > build/layout/$$b.log 2>&1 < /dev/null; \
	  if [ ! -s build/layout/$$b.gds ] || grep -qiE '^(error|.*magic error)' build/layout/$$b.log; then \
	    echo "layout $$b: FAILED (build/layout/$$b.log)"; tail -20 build/layout/$$b.log; exit 1; fi; \
	  echo "layout $$b: build/layout/$$b.gds"; \
	done

# COMP2's extraction with its fingers merged, the netlist its own checks and the whole
# circuit simulate. "-D merged=" leaves signoff/comp2.toml's extracted key empty, so signoff
# extract gives Magic's extraction alone. signoff extract stops here on a layout that does
# not match its schematic.
layout: layout-gds
	signoff extract signoff/comp2.toml comp2 -D merged=
	tclsh tools/merge_fingers.tcl comp2 build/extracted/comp2.spice cells/comp2.spice build/layout/comp2.merged.spice

# ---- the Verilog-A model
# the locked corners, in the limits file's order
LIMITS  := signoff/fandcf.limits.toml
CORNERS := $(shell awk '/^\[\[corner\]\]/ {c = 1; next} c && /^name *=/ {gsub(/"/, "", $$3); print $$3; c = 0}' $(LIMITS))
MFDIR   := build/signoff/fandcf.sim.modelfit/spec/modelfit
comma   := ,
empty   :=
space   := $(empty) $(empty)

model: build/model/fandcf.osdi

build/model/fandcf.osdi: model/fandcf.va
	@command -v openvaf >/dev/null || { echo "missing: openvaf (comes with the machine)"; exit 1; }
	mkdir -p build/model
	openvaf model/fandcf.va -o $@

model-params: deps layout model
	signoff sim -j 4 $(CONFIG) modelfit --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0
	for c in $(CORNERS); do tclsh tools/model_params.tcl $$c $(MFDIR)/$$c build/model/fandcf.osdi model/params_$$c.spice || exit 1; done

# the walk bench at every corner (the transistor points beside the model's fine walk, where
# no sign-off run has left them)
walk-corners: deps layout model
	signoff sim -j 4 $(CONFIG) walk --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0

# transistor points (tempedge and ofsedge at tt; the walk at every corner from the newest run
# that has it, make test's sign-off run or make walk-corners), then the model's sweeps and
# their plots
model-sweeps: deps layout model
	signoff sim -j 2 $(CONFIG) tempedge ofsedge --corner tt --samples 0
	tclsh tools/model_sweeps.tcl build/model/sweeps
	gnuplot -e "dir='build/model/sweeps'; docs='docs'; corners='$(CORNERS)'; tag='make model-sweeps at commit $$(git rev-parse --short HEAD)'" tools/plot_model.gp

layout-png: layout
	for b in $(DRAWN); do $(PYTHON_EXE) tools/layout_png.py build/layout/$$b.gds docs/layout_$$b.png 900 || exit 1; done

walk: deps layout model
	mkdir -p build
	signoff sim $(CONFIG) walk --corner tt --samples 0
	tclsh tools/walk.tcl $(WALKDIR) > build/walk_tt.txt; s=$$?; cat build/walk_tt.txt; exit $$s
	$(MAKE) plots

unit: deps
	tclsh tests/all.tcl

# the drawn blocks' runs take a minute or two beside the whole IP's, so the three run at once
# (each keeps its output together)
test: unit layout
	$(MAKE) --no-print-directory -j 3 --output-sync=target signoff-blocks signoff

# the drawn blocks' own configurations (drc, lvs, pex and one row each), before the whole IP
signoff-blocks: signoff-mix signoff-comp2

signoff-mix: layout
	signoff run signoff/mix.toml

signoff-comp2: layout
	signoff run signoff/comp2.toml

signoff: layout model
	signoff run $(CONFIG)

# CPU minutes of each bench and fault of the last sign-off runs: docs/cpu.md (generated,
# committed with the run it names: RUN="the clean-clone CI run of commit X")
RUN ?= the last sign-off runs
cpu-table: deps
	@{ echo "<!-- GENERATED by make cpu-table (tools/cpu_table.tcl) from build/signoff/mix, comp2 and fandcf; do not edit -->"; \
	   echo "# CPU table"; echo; \
	   tclsh tools/cpu_table.tcl "the sign-off runs of $(RUN)" build/signoff/mix build/signoff/comp2 build/signoff/fandcf; } > docs/cpu.md.new \
	  && mv docs/cpu.md.new docs/cpu.md && cat docs/cpu.md

# ---- release: every configuration with the release bars (nothing may stand open); each
# run goes on after another's failure, and the verdicts are listed at the end
RELEASED := mix comp2 fandcf

release: deps layout model
	@mkdir -p build/release
	@for c in $(RELEASED); do \
	  { signoff run signoff/$$c.toml --release; echo $$? > build/release/$$c.status; } 2>&1 | tee build/release/$$c.log; \
	done; \
	failed=0; \
	for c in $(RELEASED); do \
	  s=$$(cat build/release/$$c.status); verdict=$$(grep -E '^SIGNOFF ' build/release/$$c.log | tail -n 1); \
	  echo "release $$c: exit $$s, $${verdict:-no verdict} (build/release/$$c.log)"; \
	  [ "$$s" = 0 ] && [ -n "$$verdict" ] || failed=1; \
	done; \
	exit $$failed


sim: model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

plots: deps
	gnuplot -e "datafile='build/walk_tt.txt'; outfile='docs/walk_tt.png'" tools/plot_walk.gp
	gnuplot -e "datafile='$(WALKDIR)/walk_20.dat'; outfile='docs/wave_20mV.png'; amp='20 mV'" tools/plot_wave.gp
	gnuplot -e "datafile='$(WALKDIR)/walk_600.dat'; outfile='docs/wave_600mV.png'; amp='600 mV'" tools/plot_wave.gp

clean:
	rm -rf build

# ---- Milestone 3, part 3: the datasheet's integration runs and curves ----
#   make datasheet-runs   (after make layout) runs, through signoff sim, the benches that
#   the datasheet's runs section quotes: ds_walk, ds_power and overrange at the
#   locked corners, ds_noise at tt and ss_hot, ds_pileup and pinends at tt and ss_cold, comp1curve at
#   tt; keeps each printout in build/ds/BENCH.txt, extracts the curves' tables
#   (tools/ds_data.tcl) and draws docs/ds_*.png (tools/plot_ds_*.gp).  A run that fails (an
#   ngspice error, a post script without figures, a missing file) fails the job.
DSDIR   := build/ds
DSSIM    = build/signoff/fandcf.sim.$(1)/spec/$(1)
DSALL    = $(subst $(space),$(comma),$(CORNERS))
DSRUN    = signoff sim -j 2 $(CONFIG) $(1) --corner $(2) --samples 0 > $(DSDIR)/$(1).txt 2>&1; s=$$?; \
	   cat $(DSDIR)/$(1).txt; \
	   if [ $$s -ne 0 ] || grep -qE 'no figure|rror' $(DSDIR)/$(1).txt; then echo "datasheet-runs: $(1) FAILED"; exit 1; fi

.PHONY: datasheet-runs datasheet-plots
datasheet-runs: deps model
	@test -s build/layout/comp2.merged.spice || { echo "datasheet-runs: run make layout first"; exit 1; }
	@mkdir -p $(DSDIR)
	@$(call DSRUN,ds_walk,$(DSALL))
	@$(call DSRUN,ds_power,$(DSALL))
	@$(call DSRUN,overrange,$(DSALL))
	@$(call DSRUN,ds_noise,tt$(comma)ss_hot)
	@$(call DSRUN,ds_pileup,tt$(comma)ss_cold)
	@$(call DSRUN,pinends,tt$(comma)ss_cold)
	@$(call DSRUN,comp1curve,tt)
	$(MAKE) datasheet-plots

# the commit named in the plots' titles: the one the runs were made at (HEAD by default)
DSCOMMIT ?= $(shell git rev-parse --short HEAD)
datasheet-plots: deps
	tclsh tools/ds_data.tcl walk $(call DSSIM,ds_walk) $(CORNERS) > $(DSDIR)/walk.dat
	tclsh tools/ds_data.tcl noise $(call DSSIM,ds_noise) tt ss_hot > $(DSDIR)/noise.dat
	tclsh tools/ds_data.tcl pileup $(call DSSIM,ds_pileup) tt ss_cold > $(DSDIR)/pileup.dat
	gnuplot -e "datafile='$(DSDIR)/walk.dat'; outfile='docs/ds_walk_corners.png'; corners='$(CORNERS)'; commit='$(DSCOMMIT)'" tools/plot_ds_walk.gp
	gnuplot -e "datafile='$(DSDIR)/noise.dat'; outfile='docs/ds_noise.png'; commit='$(DSCOMMIT)'" tools/plot_ds_noise.gp
	gnuplot -e "datafile='$(DSDIR)/pileup.dat'; outfile='docs/ds_pileup.png'; commit='$(DSCOMMIT)'" tools/plot_ds_pileup.gp
	v=$$(sed -n 's/^vth_eff_mv = //p' $(call DSSIM,comp1curve)/tt/post.log); test -n "$$v" || exit 1; \
	gnuplot -e "datafile='$(call DSSIM,comp1curve)/tt/comp1curve.txt'; outfile='docs/ds_comp1walk.png'; commit='$(DSCOMMIT)'; vtheff='$$v'" tools/plot_ds_comp1.gp

# ---- the crossings of the ranges, outside CI ----
#   make crossings   each block's shortest bench at the crossings (crossings/crossings.toml adds
#   them to the locked corners; fs_hot, once a crossing, is locked now), then the tables of
#   tools/crossings.tcl into build/crossings.md and docs/review.md's generated section.  A
#   figure missing from the tables fails the job after both are written.
XCONFIG  := crossings/crossings.toml
XCORNERS := $(shell awk '/^\[\[corner\]\]/ {c = 1; next} c && /^name *=/ {gsub(/"/, "", $$3); print $$3; c = 0}' $(XCONFIG)) fs_hot
XBENCHES := walk headroom tail arming alpha comp2 comp1 inamp lattice bias power startup enable
XDIR     := build/crossings
XJOBS    ?= 8
XRUN     ?= make crossings at commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- cells layout benches tools signoff crossings || echo ' with uncommitted changes')

.PHONY: crossings
crossings: deps layout model
	@mkdir -p build
	-signoff sim -j $(XJOBS) $(XCONFIG) $(XBENCHES) --corner $(subst $(space),$(comma),$(XCORNERS)) --samples 0 --out $(XDIR) > build/crossings.log 2>&1; \
	  echo "signoff sim exit $$? (build/crossings.log)"
	tclsh tools/crossings.tcl $(XDIR) "$(XRUN)" $(XCORNERS) > build/crossings.md; s=$$?; \
	  tclsh tools/review_section.tcl docs/review.md crossings build/crossings.md || exit 1; \
	  cat build/crossings.md; exit $$s

# ---- floorplan: block outlines from the drawn blocks and the cells' device areas, the
# estimated route loads (cells/routes.spice, generated) and the picture docs/floorplan.png
.PHONY: floorplan
floorplan: deps layout
	tclsh tools/floorplan.tcl -plot build/floorplan/plot.dat -routes cells/routes.spice > build/floorplan.txt
	gnuplot -e "datafile='build/floorplan/plot.dat'; outfile='docs/floorplan.png'" tools/plot_floorplan.gp
	cat build/floorplan.txt

# ---- trade: noise at ss_hot against idle current at tt, one group of the front end scaled
# at a time (schematic), the table build/trade/trade.txt and the plot docs/ds_trade.png
TJOBS ?= 6
.PHONY: trade
trade: deps layout model
	tclsh tools/trade.tcl -j $(TJOBS)
	gnuplot -e "dir='build/trade'; outfile='docs/ds_trade.png'; commit='$(shell git rev-parse --short HEAD)'" tools/plot_ds_trade.gp

# ---- power table: the datasheet's per-block currents at every locked corner with the
# standby current and wake time, from a sign-off run's power and enable benches
PRUN ?= build/signoff/fandcf/spec
.PHONY: power-table
power-table: deps
	@mkdir -p build
	tclsh tools/ds_data.tcl power $(PRUN) $(CORNERS) > build/power_table.md
	tclsh tools/review_section.tcl docs/datasheet.md power build/power_table.md
