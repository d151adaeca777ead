# SAR LOGIC FLOW

.PHONY: flow

# Routed with the stock OpenROAD flow under build/flow, timed at the slow and fast corners
flow:
	bash flow/run.sh
