runner locals
* $path $text $vars $template
.end
