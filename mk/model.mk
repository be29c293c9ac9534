MODEL_RUN ?= $(BUILD)/signoff/modulator/spec/model/tt_1v20_27c

.PHONY: model-plots

# spectrum at the three codes and sndr against level, from the parameters of a model run; needs matplotlib
model-plots:
	python3 -m tis.plots model $(MODEL_RUN) doc/plots
