# ImageMagick's own SVG reader drops some of xschem's class styles and fails on
# large sheets, so every class is replaced by its style written on the element.

/^\.l[0-9]+\{/ {
	layer = substr($0, 2, index($0, "{") - 2)
	style = ""
	inside = 1
	next
}

inside && /^\}/ {
	styles[layer] = style
	inside = 0
	next
}

inside {
	gsub(/^ +/, "")
	style = style $0
	next
}

match($0, /class="l[0-9]+"/) {
	layer = substr($0, RSTART + 7, RLENGTH - 8)
	sub(/class="l[0-9]+"/, "")
	if (!sub(/style="/, "style=\"" styles[layer]))
		sub(/<[a-z]+ /, "&style=\"" styles[layer] "\" ")
}

{
	sub(/<text /, "<text font-family=\"DejaVu Sans\" ")
	print
}
