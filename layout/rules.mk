# Own rule checks on the drawn cells

RULES_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
DRAWN := rdac cdac preamp latch bias

.PHONY: rules

# Measure LU.b and the wide-metal spacing on every drawn cell
rules: $(foreach cell,$(DRAWN),build/layout/$(cell).gds)
	@for cell in $(DRAWN); do \
	  python3 $(RULES_ROOT)/layout/rules.py $(RULES_ROOT)/build/layout/$$cell.gds || exit 1; \
	done
