# fandcf -- jobs.  Every simulation goes through the sign-off tool's simulator set-up
# (signoff sim: one bench, one corner, kit models without the .lib call).
#   make walk                  the walk curve at typical (table build/walk_tt.txt, docs/*.png)
#   make test                  the walk script's tests, then the whole sign-off run
#   make sim BENCH=x CORNER=y  one bench at one corner while designing
#   make signoff               the sign-off run alone
#   make plots                 the datasheet's plots from the last runs
CONFIG  := signoff/fandcf.toml
BENCH   ?= walk
CORNER  ?= tt
SIMDIR   = build/signoff/fandcf.sim.$(BENCH)/spec/$(BENCH)/$(CORNER)

.PHONY: walk test unit signoff sim plots clean

WALKDIR := build/signoff/fandcf.sim.walk/spec/walk/tt

walk:
	signoff sim $(CONFIG) walk --corner tt --samples 0
	tclsh tools/walk.tcl $(WALKDIR) | tee build/walk_tt.txt
	$(MAKE) plots

unit:
	tclsh tests/all.tcl

test: unit signoff

signoff:
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

plots:
	gnuplot -e "datafile='build/walk_tt.txt'; outfile='docs/walk_tt.png'" tools/plot_walk.gp
	gnuplot -e "datafile='$(WALKDIR)/walk_20.dat'; outfile='docs/wave_20mV.png'; amp='20 mV'" tools/plot_wave.gp
	gnuplot -e "datafile='$(WALKDIR)/walk_600.dat'; outfile='docs/wave_600mV.png'; amp='600 mV'" tools/plot_wave.gp

clean:
	rm -rf build
