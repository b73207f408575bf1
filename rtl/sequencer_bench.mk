.PHONY: sequencer-bench

# the model comparison and the reset test by hand, outside signoff
sequencer-bench:
	python3 -m hatchreadout.sequencer_bench build/sequencer_bench
