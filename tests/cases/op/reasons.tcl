# choices with and without a written reason

# the first line of a reason
# and its second line
set kept {Ma Mb}

set bare {Mc}

# a comment cut off by a blank line is no reason

set spaced {Md}
