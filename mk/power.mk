# power gate, precharge and column mux: block benches at every corner and supply crossing
.PHONY: power-blocks

power-blocks:
	python3 benches/blocks/run_corners.py --out build/power/blocks
