PYTHON ?= python3
OUT := ../../build/study/buffer

.PHONY: all summary
all:
	mkdir -p $(OUT)
	$(PYTHON) probe.py | tee $(OUT)/probe.txt
	$(PYTHON) summary.py $(OUT)/probe.txt

summary:
	$(PYTHON) summary.py $(OUT)/probe.txt
