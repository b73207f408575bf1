FLOW_BUILD := build/flow

.PHONY: flow

flow:
	python3 flow/run.py $(FLOW_BUILD)
