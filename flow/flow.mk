.PHONY: flow

# the modulator through the stock OpenROAD flow, under build/flow
flow:
	sh flow/run.sh
