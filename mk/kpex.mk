# The grader's second extractor, klayout-pex (`kpex`, 2.5D mode), in a venv of its own
# (Python 3.12, or Debian 13's 3.13 with python3-venv): made by flow/kpex/make_venv.sh
# from flow/kpex/requirements.txt. The main job and `make test` depend on it.
#
#   make kpex        make (or refresh) $(KPEX_VENV); again when the script or the list changes
#
# The stamp says "ok PATH" or "missing WHY". A venv that cannot be made (no Python 3.12+,
# no network) does not fail the build: it is said once here, and `apstep grade` then says
# kpex is missing and grades with Magic (asking for --extractor kpex is then an error).
KPEX_VENV  ?= $(BUILD)/venv-kpex
KPEX_STAMP := $(BUILD)/venv-kpex.stamp

# a stamp that says ok while the venv is gone (deleted by hand) is made again
ifneq ($(shell grep -s '^ok ' $(KPEX_STAMP) >/dev/null && [ ! -x $(KPEX_VENV)/bin/kpex ] && echo stale),)
$(shell rm -f $(KPEX_STAMP))
endif

.PHONY: kpex
kpex: $(KPEX_STAMP)
$(KPEX_STAMP): flow/kpex/make_venv.sh flow/kpex/requirements.txt | $(DEPS_STAMP)
	@bash flow/kpex/make_venv.sh $(KPEX_VENV) flow/kpex/requirements.txt $@

all: $(KPEX_STAMP)
test: $(KPEX_STAMP)
