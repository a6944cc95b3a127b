# Schematic plot for doc/schematics
#
# Run by `make schematic-png` inside xschem: PNG_OUT names the file, PNG_SCALE gives the
# pixels per schematic unit and PNG_WIDTH the widest plot in pixels.

# Evaluate the kit's capacitance text with SI suffixes, printed as 40.8f
proc ev {args} {
  set expression [regsub -all {([0-9.])([fpnumk])\M} [join $args] {\1*\2}]
  set expression [string map {*f *1e-15 *p *1e-12 *n *1e-9 *u *1e-6 *m *1e-3 *k *1e3} $expression]
  if {[catch {expr $expression} value]} { return $args }
  foreach {suffix scale} {G 1e9 M 1e6 k 1e3 {} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
    if {abs($value) >= $scale} { return [format %.3g%s [expr {$value / $scale}] $suffix] }
  }
  return [format %.3g $value]
}

set out $env(PNG_OUT)
set scale $env(PNG_SCALE)
set widest $env(PNG_WIDTH)
lassign [xschem get bbox] x1 y1 x2 y2
set margin 30
set x1 [expr {$x1 - $margin}]
set y1 [expr {$y1 - $margin}]
set x2 [expr {$x2 + $margin}]
set y2 [expr {$y2 + $margin}]

# Scale a wide schematic down to the widest plot
if {($x2 - $x1) * $scale > $widest} { set scale [expr {$widest / ($x2 - $x1)}] }
set width [expr {int(($x2 - $x1) * $scale)}]
set height [expr {int(($y2 - $y1) * $scale)}]
puts "schematic-png: $out, $width x $height"
xschem print png $out $width $height $x1 $y1 $x2 $y2
exit
