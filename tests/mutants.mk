# MUTANTS OF THE LOGIC
# A listed run outside the sign-off rows, about ten minutes.
.PHONY: mutants

mutants:
	sh tests/mutants.sh
