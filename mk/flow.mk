# trim_sar through the stock OpenROAD flow, outside CI's test target

.PHONY: flow
all:

flow:
	bash flow/run.sh
