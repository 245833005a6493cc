all:
	sleep 60

drc:
