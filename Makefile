# fandcf -- jobs.  Every simulation goes through the sign-off tool's simulator set-up
# (signoff sim: one bench, one corner, kit models without the .lib call).
#   make walk                  the walk curve at typical (table build/walk_tt.txt, docs/*.png)
#   make test                  the walk script's tests, then the whole sign-off run
#   make deps                  installs what the jobs use from Debian's packages, where missing
#                              (tclsh with tcltest, patch, gnuplot); walk and test call it
#   make sim BENCH=x CORNER=y  one bench at one corner while designing
#   make signoff               the sign-off run alone
#   make plots                 the datasheet's plots from the last runs
CONFIG  := signoff/fandcf.toml
BENCH   ?= walk
CORNER  ?= tt
SIMDIR   = build/signoff/fandcf.sim.$(BENCH)/spec/$(BENCH)/$(CORNER)

.PHONY: deps walk test unit signoff sim plots clean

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

WALKDIR := build/signoff/fandcf.sim.walk/spec/walk/tt

walk: deps
	mkdir -p build
	signoff sim $(CONFIG) walk --corner tt --samples 0
	tclsh tools/walk.tcl $(WALKDIR) > build/walk_tt.txt; s=$$?; cat build/walk_tt.txt; exit $$s
	$(MAKE) plots

unit: deps
	tclsh tests/all.tcl

test: unit signoff

signoff:
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

plots: deps
	gnuplot -e "datafile='build/walk_tt.txt'; outfile='docs/walk_tt.png'" tools/plot_walk.gp
	gnuplot -e "datafile='$(WALKDIR)/walk_20.dat'; outfile='docs/wave_20mV.png'; amp='20 mV'" tools/plot_wave.gp
	gnuplot -e "datafile='$(WALKDIR)/walk_600.dat'; outfile='docs/wave_600mV.png'; amp='600 mV'" tools/plot_wave.gp

clean:
	rm -rf build
