# Own rule checks on the drawn string and tap mux

RULES_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

.PHONY: rules

# Measure LU.b and the wide-metal spacing
rules:
	python3 $(RULES_ROOT)/layout/rules.py $(RULES_ROOT)/build/layout/rdac.gds
