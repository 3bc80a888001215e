# The eye cases judged the new search by the first search's rule

The eye-placement cases rebuild the receiver's choice from its training trace and require the chosen codes to equal it, and to lie within two codes of the model's own choice. Once the margin checks moved the codes, eight of them failed (run E4 in `runs/logic.md`, model with logic): the rebuilt rule was still the first search's middle of the error-free run, and the trace's margin checks were read as second measurements of the sweep. `even_odd_20ps` then failed on its own check of the codes' spacing, which it made in picoseconds: the chosen codes lay exactly one step further apart than the middles of the model's eyes, the limit of the case, and the two products of the step differed in their last bit (run V2).

Fix: `tb/eyes.py` takes the margin checks (the checks whose trims differ from the held trims) apart from the sweep and rebuilds the whole rule, and the model's own choice follows the same rule on the model's counts at the moved trims. `even_odd_20ps` compares the spacing in codes, where the half-code middles are exact. No tolerance changed, and every case passes (runs V1, V3 and V4).
