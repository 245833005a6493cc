REPORTS = $(WORK_HOME)/reports/ihp-sg13g2/quorx_ready/base
LOGS = $(WORK_HOME)/logs/ihp-sg13g2/quorx_ready/base

all:
	mkdir -p $(REPORTS) $(LOGS)
	echo "$(NUM_CORES) $(DESIGN_CONFIG) $(MAKEFLAGS)" > $(WORK_HOME)/arguments
	cp $(CASES)/flow_setup_slow.rpt $(REPORTS)/6_setup_slow.rpt
	cp $(CASES)/flow_setup_fast.rpt $(REPORTS)/6_setup_fast.rpt
	cp $(CASES)/flow_hold_slow.rpt $(REPORTS)/6_hold_slow.rpt
	cp $(CASES)/flow_hold_fast.rpt $(REPORTS)/6_hold_fast.rpt
	cp $(CASES)/flow_route.json $(LOGS)/5_2_route.json
	cp $(CASES)/flow_report.json $(LOGS)/6_report.json

drc:
	cp $(CASES)/flow_drc.lyrdb $(REPORTS)/6_drc.lyrdb
