# MUTANTS OF THE LOGIC
# A listed run outside the sign-off rows, about seven minutes on one core.
.PHONY: mutants

mutants:
	sh tests/mutants.sh
