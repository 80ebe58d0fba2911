#!/usr/bin/env bash
# The test command: installs what the tests import (pinned), checks the EDA tools,
# then runs pytest. The first tests run the pipeline on CI's fixed sample
# (wacor/configs/ci.toml) into runs/ci, afresh under CI (CI=true).
set -euo pipefail
cd "$(dirname "$0")/.."
export PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_NO_CACHE_DIR=1 PIP_ROOT_USER_ACTION=ignore
python3 -m pip install -q -r requirements.txt
bash scripts/check_tools.sh
export PYTHONPATH="$PWD${PYTHONPATH:+:$PYTHONPATH}"
export MPLBACKEND=Agg
if [ "${CI:-}" = "true" ]; then rm -rf runs/ci; fi
set +e
python3 -m pytest -ra -p no:cacheprovider "$@"
rc=$?
set -e
if [ $rc -eq 5 ]; then echo "test.sh: pytest collected no tests" >&2; exit 1; fi
exit $rc
