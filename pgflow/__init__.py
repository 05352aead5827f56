"""prairie-gyrator flow helpers: tool runners that parse what the tool printed and fail closed."""
