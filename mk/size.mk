# Device sizing by fitted equation coefficients, outside CI
CORNER ?= ss
SIZE_BUDGETS ?=
SIZE_BUILD := build/size

.PHONY: size
size:
	python3 -m sizing --corner $(CORNER) --build $(SIZE_BUILD) --out sizing/sizes.json \
	  $(foreach budget,$(SIZE_BUDGETS),--budget $(budget)) \
	  --command "make size CORNER=$(CORNER)$(if $(strip $(SIZE_BUDGETS)), SIZE_BUDGETS='$(strip $(SIZE_BUDGETS))')"
