# Deliberate test bug (tests/xcorner.test, xcorner-drift-edit): a planted edit of the
# transistor netlist, applied by `sed -f` to cells/rclamp/netlist/rclamp.spice of a scratch
# copy of the repository, never to the repository itself. It changes XN3's length from
# l=3 to l=2.5; nothing else.
/^XN3 .* l=3$/s/ l=3$/ l=2.5/
