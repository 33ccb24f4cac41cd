# Datasheet plots: each bench runs into build/plots/NAME, then doc/plots/plots.py draws its PNG

PLOTS_BUILD := $(BUILD)/plots
PLOT := $(PYTHON) doc/plots/plots.py
# At most three ngspice runs at once, so the plots are made one after the other
PLOT_CORES := 3

.PHONY: plots plot-butterfly plot-wm plot-access plot-waves plot-wake

plots: all deps
	$(MAKE) plot-butterfly
	$(MAKE) plot-wm
	$(MAKE) plot-access
	$(MAKE) plot-waves
	$(MAKE) plot-wake

plot-butterfly: all deps
	signoff sim signoff/smiora.toml rnm --corner fs --samples 0 --out $(PLOTS_BUILD)/rnm
	$(PLOT) butterfly $(PLOTS_BUILD)/rnm doc/plots/rnm_butterfly_fs.png

plot-wm: all deps
	signoff sim signoff/smiora.toml wm --corner sf -j $(PLOT_CORES) --out $(PLOTS_BUILD)/wm
	$(PLOT) wm $(PLOTS_BUILD)/wm doc/plots/wm_histogram_sf.png

plot-access: all deps
	signoff sim signoff/smiora.toml access --corner ss --at temp=-20,10,40,70,100 -j $(PLOT_CORES) --out $(PLOTS_BUILD)/access
	$(PLOT) access $(PLOTS_BUILD)/access doc/plots/access_temperature_ss.png

plot-waves: all deps
	signoff sim signoff/records/outside_ci.toml waves --corner tt --out $(PLOTS_BUILD)/waves
	$(PLOT) waves $(PLOTS_BUILD)/waves doc/plots/waves_tt.png

plot-wake: all deps
	signoff sim signoff/records/outside_ci.toml wake_waves --corner ss --out $(PLOTS_BUILD)/wake_waves
	$(PLOT) wake $(PLOTS_BUILD)/wake_waves doc/plots/wake_ss.png
