#!/bin/sh
# Prints the commit that the generated reports name for their runs: $RUN_COMMIT when it is set (a report
# written at a later commit than its runs), else the checkout's short hash, with a note when any of the
# folders given as arguments has uncommitted changes.
#   commit=$(sh blocks/si_cell/run_commit.sh blocks signoff)
if [ -n "${RUN_COMMIT:-}" ]; then
  echo "$RUN_COMMIT"
  exit 0
fi
commit=$(git rev-parse --short HEAD 2>/dev/null || echo "no commit")
dirty=$(git status --porcelain -- "$@" 2>/dev/null | head -n 1)
[ -n "$dirty" ] && commit="$commit with uncommitted changes in $*"
echo "$commit"
