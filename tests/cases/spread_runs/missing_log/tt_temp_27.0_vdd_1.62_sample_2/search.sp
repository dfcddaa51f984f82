* pemgmc trim search
.end
