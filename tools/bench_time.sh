#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

out=${OUT:-build/bench-time}
corner=${CORNER:-tt}
ngspice=$(command -v ngspice)
rm -rf "$out"
mkdir -p "$out/bin"

# every ngspice process appends its user and system seconds and its run folder
cat > "$out/bin/ngspice" <<EOF
#!/bin/sh
exec /usr/bin/time -a -o "$PWD/$out/time.log" -f "%U %S \$PWD" "$ngspice" "\$@"
EOF
chmod +x "$out/bin/ngspice"

# a missed row makes signoff sim exit 1, so its status is kept and returned after the sums
status=0
PATH="$PWD/$out/bin:$PATH" signoff sim signoff/tica.toml "$@" --corner "$corner" -j 1 --out "$out/runs" || status=$?

# seconds of each bench, summed over its runs and samples
awk '{ split($3, part, "/spec/"); split(part[2], name, "/"); cpu[name[1]] += $1 + $2; runs[name[1]]++ }
     END { for (bench in cpu) printf "%-12s %8.1f s  %3d ngspice runs\n", bench, cpu[bench], runs[bench] }' \
	"$out/time.log" | sort
exit "$status"
