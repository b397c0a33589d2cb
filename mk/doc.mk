# Datasheet plots from the data files of one run: the folder that signoff run leaves, or one
# that signoff sim ... --out DIR leaves. They need python3-matplotlib, which CI does not install.

RUN ?= build/signoff/stillwake

.PHONY: plots

plots:
	$(PYTHON) doc/plots.py $(RUN)
