# Verification runners (src/wuprefix/verify).  The drc/lvs/xor/access/abut
# targets for project cells are wired once the cells exist; each runner has a
# command line that exits 1 on failure:
#   $(PY) -m wuprefix.verify.drc    <gds> <top>...      (parallel, one process per cell)
#   $(PY) -m wuprefix.verify.lvs    <gds> <cdl> <top>
#   $(PY) -m wuprefix.verify.xor    <gds> <top>...
#   $(PY) -m wuprefix.verify.access <gds> <top>...
#   $(PY) -m wuprefix.verify.abut   <gds> <cell>...     (array + DRC in build/verify/abut)

.PHONY: verify-selftest
verify-selftest: setup
	$(PY) -m pytest -q tests/test_verify.py

# Planted faults on copies of the final cell and LEF, each caught by its named
# check, with undamaged controls; writes reports/damage.md (issue 6, part 4).
.PHONY: damage
damage: cells extract
	$(PY) -m wuprefix.verify.damage
