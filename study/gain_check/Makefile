PYTHON ?= python3

.PHONY: all
all:
	$(PYTHON) hand_gain.py tt 27
