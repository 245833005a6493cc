all:
	$(MAKE) --no-print-directory --file=$(firstword $(MAKEFILE_LIST)) do-2_4_floorplan_pdn

do-2_4_floorplan_pdn:
	@echo "[ERROR PDN-0185] Insufficient width (42.24 um) to add straps on layer TopMetal1 in grid \"grid\"."
	@echo "Error: pdn.tcl, 6 PDN-0185"
	@exit 1

drc:
