# ==========================================================================
# fas_core_picture.tcl : picture of the core layout, in Magic
# ==========================================================================

set gds   build/layout/fas_core.gds
set pnm   build/layout/fas_core.pnm
set title build/layout/fas_core_title.pbm
set png   build/layout/fas_core_layout.png
set width 640

# ---- cell ------------------------------------------------------------------------
gds read $gds
load fas_core
select top cell
expand
lassign [box values] x1 y1 x2 y2

# ---- plot ------------------------------------------------------------------------
# Magic colours a PNM plot from its display styles, which the null display does
# not load, so the make target runs Magic on a virtual X display.
file delete $pnm $png
plot pnm $pnm $width

# ---- title line and PNG ------------------------------------------------------------
set commit [string trim [exec git rev-parse --short HEAD]]
if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
    append commit " with uncommitted changes"
}
set size [format "%.1f x %.1f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
exec pbmtext "fas_core as drawn by layout/fas_core.tcl, commit $commit, $size" > $title
exec pnmcat -white -tb -jleft $title $pnm | pnmtopng -compression 9 > $png
quit -noprompt
