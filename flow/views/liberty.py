"""liberty.py - a small reader of Liberty text into groups, for the views' checks.

    g = liberty.parse(path)            # the library group
    cell = g.find('cell')[0]; cell.attrs['area']; cell.find('pin', 'X')[0]
    liberty.table_values(group)        # values ( "1, 2", "3, 4" ) -> [[1.0, 2.0], [3.0, 4.0]]

Groups: name (args) { ... }; simple attributes name : value; complex attributes
name (args); (kept in .complex as lists, in order). Comments and line continuations
are dropped. Enough for the files characterize.py writes and the kit's own; a file it
cannot read raises LibertyError naming the file and the line.

Why not a package: liberty-parser (PyPI) would serve, but the checks run on the
system Python with the Debian packages .ci/deps installs, and this is 80 lines.
"""
import re


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attrs, self.complex, self.groups = {}, [], []

    @property
    def name(self):
        return self.args[0] if self.args else ''

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def walk(self):
        yield self
        for g in self.groups:
            yield from g.walk()


_TOKEN = re.compile(r'\s*(?:(\{)|(\})|([A-Za-z_][\w.\[\]]*)\s*\(([^)]*)\)\s*(\{|;)?|([A-Za-z_][\w.]*)\s*:\s*'
                    r'("[^"]*"|[^;]*?)\s*;)', re.S)


def _args(text):
    """Arguments of name (a, b) or values ("1, 2", "3, 4"): a quoted string is one argument."""
    out = re.findall(r'"([^"]*)"|([^,\s][^,]*)', text)
    return [(q if q else u).strip() for q, u in out]


def parse_text(text, where='<text>'):
    text = re.sub(r'/\*.*?\*/', lambda m: '\n' * m.group(0).count('\n'), text, flags=re.S)
    text = text.replace('\\\n', ' \n')
    root = Group('<file>', [], 0)
    stack = [root]
    pos, line, counted = 0, 1, 0
    while True:
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise LibertyError('%s:%d: cannot read Liberty here: %r' % (
                    where, text.count('\n', 0, pos) + 1, text[pos:pos + 60].strip()))
            break
        line += text.count('\n', counted, m.start())
        counted = m.start()
        if m.group(2):
            if len(stack) == 1:
                raise LibertyError('%s:%d: unbalanced }' % (where, line))
            stack.pop()
        elif m.group(3):
            if m.group(5) == '{':
                g = Group(m.group(3), _args(m.group(4)), line)
                stack[-1].groups.append(g)
                stack.append(g)
            else:
                stack[-1].complex.append((m.group(3), _args(m.group(4))))
        elif m.group(6):
            stack[-1].attrs[m.group(6)] = m.group(7).strip().strip('"')
        elif m.group(1):
            raise LibertyError('%s:%d: { without a group name' % (where, line))
        pos = m.end()
    if len(stack) != 1:
        raise LibertyError('%s: %d groups not closed (from line %d)' % (where, len(stack) - 1, stack[-1].line))
    libs = root.find('library')
    if len(libs) != 1:
        raise LibertyError('%s: %d library groups' % (where, len(libs)))
    return libs[0]


def parse(path):
    with open(path) as f:
        return parse_text(f.read(), path)


def table_values(group):
    for k, args in group.complex:
        if k == 'values':
            return [[float(v) for v in row.split(',')] for row in args]
    raise LibertyError('group %s (line %d) has no values' % (group.kind, group.line))
