.PHONY: sequencer-flow

# stock openroad flow, timed at the slow and fast corners; the flow's make lvs fails as installed and is not run
sequencer-flow:
	python3 flow/sequencer_flow.py
