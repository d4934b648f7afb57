include $(DESIGN_CONFIG)

RESULTS_DIR = $(WORK_HOME)/results
REPORTS_DIR = $(WORK_HOME)/reports
LOG_DIR = $(WORK_HOME)/logs

all:
	@echo "[ERROR SYN] synthesis stopped"; exit 2

print-%:
	@echo "$*: $($*)"
