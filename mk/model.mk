# The column's model: trim transfer tables of the logic bench from the model bench at tt, ss, ff
.PHONY: transfer-tables

transfer-tables: layout
	python3 -m model transfer
