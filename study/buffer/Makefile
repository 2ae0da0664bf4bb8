PYTHON ?= python3
OUT := ../../build/study/buffer

.PHONY: all
all:
	mkdir -p $(OUT)
	$(PYTHON) probe.py | tee $(OUT)/probe.txt
