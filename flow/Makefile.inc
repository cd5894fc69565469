FLOW_SOURCES := rtl/penrix_seq.sv flow/run.sh flow/config.mk flow/penrix_seq.sdc \
	flow/tracks.tcl flow/fastroute.tcl flow/timing.tcl flow/layout.tcl flow/figures.py \
	penrix/records.py

flow: $(FLOW_WORK)/6_final.v

# one run of the stock flow writes all three
$(FLOW_WORK)/6_final.v $(FLOW_WORK)/6_final.odb $(FLOW_WORK)/6_final.gds &: $(FLOW_SOURCES)
	flow/run.sh $(FLOW_WORK)

doc/plots/penrix_seq_layout.png: $(FLOW_WORK)/6_final.gds flow/plot_layout.py
	$(PYTHON_EXE) flow/plot_layout.py $< $@
