#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

python=""
if command -v pyenv >/dev/null; then
    version=$(pyenv versions --bare 2>/dev/null | grep -E '^3\.12\.[0-9]+$' | sort -V | tail -n 1 || true)
    if [ -n "$version" ]; then
        python="$(pyenv prefix "$version")/bin/python"
    fi
fi
if [ -z "$python" ] && [ -n "${PYENV_ROOT:-}" ]; then
    for candidate in "$PYENV_ROOT"/versions/3.12.*/bin/python; do
        [ -x "$candidate" ] && python=$candidate
    done
fi
if [ -z "$python" ] || [ ! -x "$python" ]; then
    echo "tools/venv.sh: no Python 3.12 found through pyenv or PYENV_ROOT" >&2
    exit 1
fi

# The caches stay inside build/ because HOME may be empty or read-only.
export UV_CACHE_DIR="$PWD/build/uv-cache"
export UV_PYTHON_DOWNLOADS=never
"$python" -m venv build/tools
build/tools/bin/pip install --quiet --no-cache-dir --disable-pip-version-check uv==0.13.15
build/tools/bin/uv venv --clear -p "$python" .venv
build/tools/bin/uv pip install -p .venv/bin/python -r requirements.txt
touch .venv/bin/python
