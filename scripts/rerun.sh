# Sourced by the scripts that rerun a sign-off run folder by hand: the project root, the kit, a fresh
# output folder, a figure reader and the rerun itself. Any failure stops the calling script.
set -euo pipefail
top=$(cd "$(dirname "$0")/.." && pwd)
cd "$top"
: "${PDK_ROOT:?PDK_ROOT must be set}"
export PDK=ihp-sg13g2

fresh() { # folder: emptied and made
    rm -rf "$1"
    mkdir -p "$1"
}

figure() { # post.log name: the value of "name = VALUE", as measure.py prints it
    awk -v n="$2" '$1 == n && $2 == "=" {print $3; exit}' "$1"
}

rerun_folder() { # folder bench temp: ngspice on the folder's run.sp with the kit's .spiceinit, then measure.py
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$1/.spiceinit"
    (cd "$1" && ngspice -b run.sp > run.log 2>&1) \
        || { echo "$(basename "$0"): ngspice failed in $1" >&2; tail -20 "$1/run.log" >&2; exit 1; }
    (SIGNOFF_DIR="$1" SIGNOFF_TEMP="$3" python3 benches/measure.py "$2" > "$1/post.log" 2>&1) \
        || { echo "$(basename "$0"): measure.py failed in $1" >&2; cat "$1/post.log" >&2; exit 1; }
}
