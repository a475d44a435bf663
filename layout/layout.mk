# Array layout

PYTHON_EXE ?= python3

.PHONY: layout

# The script takes about a second, so it always runs.
layout:
	$(PYTHON_EXE) layout/cdac1_array.py
