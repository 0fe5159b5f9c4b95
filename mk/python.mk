# Python packages that the project imports: the measurement package and its tests
# (numpy, scipy, pytest) and the datasheet's and THD record's plots (matplotlib, which
# brings Pillow). Installed once a build folder, into the Python that runs the benches'
# post steps.

PYTHON_PACKAGES = numpy scipy pytest matplotlib
PYTHON_STAMP = build/python-packages.stamp

.PHONY: python-packages
python-packages: $(PYTHON_STAMP)

$(PYTHON_STAMP): mk/python.mk
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	$(PYTHON) -c "import numpy, scipy, pytest, matplotlib, PIL"
	@touch $@
