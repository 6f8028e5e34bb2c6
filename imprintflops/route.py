import heapq
import random
from dataclasses import dataclass, field

from imprintflops import template as t

# COSTS
# li is cheap upward and met1 cheap across, so that li drops into the
# strips and met1 carries nets along the row.
COST = {
    ("li", "vertical"): 1.0,
    ("li", "horizontal"): 2.0,
    ("m1", "horizontal"): 1.0,
    ("m1", "vertical"): 2.5,
    "via": 3.0,
}
ITERATIONS = 150
REPAIRS = 40
RESTARTS = 60
REPAIR_REACH = 3
SEED = 1
PRESENT_START = 2.0
PRESENT_GROWTH = 1.1
HISTORY_STEP = 2.0

MCON_HALF = t.units(t.MCON) // 2
GRID_X = t.units(t.GRID_X)
GRID_Y = t.units(t.GRID_Y)


class RouteError(Exception):
    pass



@dataclass
class Choice:
    nodes: list
    info: dict


@dataclass
class Terminal:
    choices: list
    poly: tuple = None
    pin: bool = False


@dataclass
class Route:
    nodes: set = field(default_factory=set)
    vias: set = field(default_factory=set)
    taken: list = field(default_factory=list)


class Router:
    """Negotiated-congestion maze router on the cell's node grid.

    Every net is routed again in each iteration. A node near another net's
    node costs more the longer the two keep meeting, until no two nets come
    within one node of each other on one layer and no two mcons touch."""

    def __init__(self, nodes, rows, seed=SEED):
        self.seed = seed
        self.nodes = nodes
        self.rows = rows
        self.licons = []
        self.poly = {}

    # NODE RULES
    def inside(self, layer, i, k):
        if not 1 <= i <= self.nodes - 1:
            return False
        if layer == "li":
            return 0 <= k <= self.rows
        return 3 <= k <= self.rows - 3

    def mcon_overlaps(self, i, k, licon):
        """An mcon may stack exactly on a licon or keep clear of it."""
        x1, y1 = i * GRID_X - MCON_HALF, k * GRID_Y - MCON_HALF
        x2, y2 = x1 + 2 * MCON_HALF, y1 + 2 * MCON_HALF
        lx1, ly1, lx2, ly2 = licon
        return (lx1, ly1, lx2, ly2) != (x1, y1, x2, y2) and lx1 < x2 and x1 < lx2 and ly1 < y2 and y1 < ly2

    def mcon_clear(self, i, k, licons):
        if (i, k) in self.under_licon:
            return False
        return not any(self.mcon_overlaps(i, k, licon) for licon in licons)

    def mark_licons(self):
        """Nodes where an mcon would overlap a diffusion licon without
        lining up with it."""
        self.under_licon = set()
        for licon in self.licons:
            for i in range(licon[0] // GRID_X - 1, licon[2] // GRID_X + 2):
                for k in range(licon[1] // GRID_Y - 1, licon[3] // GRID_Y + 2):
                    if self.mcon_overlaps(i, k, licon):
                        self.under_licon.add((i, k))

    # USAGE
    def neighbourhood(self, layer, i, k):
        for di in (-1, 0, 1):
            for dk in (-1, 0, 1):
                yield (layer, i + di, k + dk)

    def crowding(self, net, node):
        """Other nets within one node; None where a fixed node of another
        net is that close."""
        fixed = self.fixed_near.get(node)
        if fixed is not None and (len(fixed) > 1 or net not in fixed):
            return None
        near = self.near.get(node)
        if not near:
            return 0
        return len(near) - (1 if net in near else 0)

    def via_crowding(self, net, i, k):
        count = 0
        for di in (-1, 0, 1):
            for dk in (-1, 0, 1):
                count += sum(1 for owner in self.via_usage.get((i + di, k + dk), ()) if owner != net)
        return count

    def count_near(self, net, node, step):
        for near in self.neighbourhood(*node):
            counts = self.near.setdefault(near, {})
            total = counts.get(net, 0) + step
            if total:
                counts[net] = total
            else:
                del counts[net]

    def add_usage(self, net, route):
        for node in route.nodes:
            self.count_near(net, node, 1)
        for via in route.vias:
            self.via_usage.setdefault(via, set()).add(net)

    def remove_usage(self, net, route):
        for node in route.nodes:
            self.count_near(net, node, -1)
        for via in route.vias:
            self.via_usage[via].discard(net)

    def reset_usage(self):
        self.via_usage, self.near = {}, {}

    def lay(self, net, route, pad_licons):
        self.add_usage(net, route)
        for terminal, choice in route.taken:
            if "licon" in choice.info:
                pad_licons[(net, id(choice))] = choice.info["licon"]

    def lift(self, net, route, pad_licons):
        self.remove_usage(net, route)
        for key in [key for key in pad_licons if key[0] == net]:
            del pad_licons[key]

    def node_cost(self, net, node, base):
        crowd = self.crowding(net, node)
        if crowd is None or (crowd and self.hard):
            return None
        return base * (1.0 + self.history.get(node, 0.0)) + self.present * crowd

    # SEARCH
    def steps(self, net, node, licons):
        layer, i, k = node
        if layer == "li":
            for di, dk, kind in ((1, 0, "horizontal"), (-1, 0, "horizontal"), (0, 1, "vertical"), (0, -1, "vertical")):
                yield ("li", i + di, k + dk), COST[("li", kind)], None
            if 3 <= k <= self.rows - 3 and self.mcon_clear(i, k, licons):
                yield ("m1", i, k), COST["via"], (i, k)
        else:
            yield ("m1", i + 1, k), COST[("m1", "horizontal")], None
            yield ("m1", i - 1, k), COST[("m1", "horizontal")], None
            yield ("m1", i, k + 1), COST[("m1", "vertical")], None
            yield ("m1", i, k - 1), COST[("m1", "vertical")], None
            if self.mcon_clear(i, k, licons):
                yield ("li", i, k), COST["via"], (i, k)

    def search(self, net, tree, targets, licons, own_vias):
        """Cheapest path from the tree to a terminal, where reaching a choice
        also pays for the nodes of the choice beyond the one reached."""
        queue = []
        best = {}
        came = {}
        serial = 0
        for node in sorted(tree):
            best[node] = 0.0
            queue.append((0.0, 0, node, 0, None))
        heapq.heapify(queue)
        while queue:
            cost, kind, node, _, found = heapq.heappop(queue)
            if kind == 1:
                path, vias = [node], []
                while path[-1] in came:
                    previous, via = came[path[-1]]
                    if via is not None:
                        vias.append(via)
                    path.append(previous)
                return path, vias, found
            if cost > best.get(node, float("inf")):
                continue
            for index, choice in targets.get(node, ()):
                arrival = came.get(node, (None, None))[1]
                licon = choice.info.get("licon")
                if arrival is not None and licon is not None and not self.mcon_clear(arrival[0], arrival[1], [licon]):
                    continue
                extra = 0.0
                for other in choice.nodes:
                    if other == node or other in tree:
                        continue
                    step = self.node_cost(net, other, 1.0)
                    if step is None:
                        break
                    extra += step
                else:
                    serial += 1
                    heapq.heappush(queue, (cost + extra, 1, node, serial, (index, choice)))
            for following, base, via in self.steps(net, node, licons):
                if following in tree or not self.inside(*following):
                    continue
                step = self.node_cost(net, following, base)
                if step is None:
                    continue
                if via is not None:
                    if any((via[0] + di, via[1] + dk) in own_vias for di in (-1, 0, 1) for dk in (-1, 0, 1)):
                        continue
                    crowd = self.via_crowding(net, *via)
                    if crowd and self.hard:
                        continue
                    step += self.present * crowd + self.history.get(("via",) + via, 0.0)
                total = cost + step
                if total < best.get(following, float("inf")):
                    best[following] = total
                    came[following] = (node, via)
                    heapq.heappush(queue, (total, 0, following, 0, None))
        return None, None, None

    def choice_open(self, net, choice):
        for node in choice.nodes:
            if not self.inside(*node):
                return False
            crowd = self.crowding(net, node)
            if crowd is None or (crowd and self.hard):
                return False
        return True

    def open_choices(self, net, terminal):
        return [c for c in terminal.choices if self.choice_open(net, c)]

    def route_net(self, net, terminals, rail, pad_licons):
        route = Route()
        licons = [licon for other, licon in pad_licons.items() if other[0] != net]
        remaining = list(terminals)
        if rail is not None:
            tree = {("li", i, rail) for i in range(0, self.nodes + 1)}
        else:
            fixed = [t for t in remaining if len(t.choices) == 1]
            first = fixed[0] if fixed else remaining[0]
            remaining.remove(first)
            options = self.open_choices(net, first)
            if not options:
                raise RouteError(f"{net}: {self.describe(first)} has no free place")
            choice = min(options, key=lambda c: sum(self.crowding(net, n) + self.history.get(n, 0.0) for n in c.nodes))
            route.taken.append((first, choice))
            tree = set(choice.nodes)
        route.nodes |= tree
        while remaining:
            targets = {}
            for index, terminal in enumerate(remaining):
                for choice in self.open_choices(net, terminal):
                    for node in choice.nodes:
                        targets.setdefault(node, []).append((index, choice))
            for index, terminal in enumerate(remaining):
                if not self.open_choices(net, terminal):
                    raise RouteError(f"{net}: {self.describe(terminal)} has no free place")
            own_licons = licons + [c.info["licon"] for t, c in route.taken if "licon" in c.info]
            path, vias, found = self.search(net, tree, targets, own_licons, route.vias)
            if path is None:
                raise RouteError(f"{net}: unroutable")
            index, choice = found
            terminal = remaining.pop(index)
            route.taken.append((terminal, choice))
            tree |= set(path) | set(choice.nodes)
            route.nodes |= set(path) | set(choice.nodes)
            route.vias |= set(vias)
        return route

    def describe(self, terminal):
        if terminal.poly is not None:
            return f"gate in column {terminal.poly[0]}"
        if terminal.pin:
            return "pin"
        layer, i, k = terminal.choices[0].nodes[0]
        return f"contact at node {i}"

    # CONFLICTS
    def conflicts(self, routes):
        found = []
        owner = {}
        for net, route in routes.items():
            for node in route.nodes:
                owner.setdefault(node, set()).add(net)
        for node, nets in owner.items():
            layer, i, k = node
            for near in self.neighbourhood(layer, i, k):
                for other in owner.get(near, ()):
                    for net in nets:
                        if other != net:
                            found.append((node, net, other))
        vias = {}
        for net, route in routes.items():
            for via in route.vias:
                vias.setdefault(via, set()).add(net)
        for (i, k), nets in vias.items():
            for di in (-1, 0, 1):
                for dk in (-1, 0, 1):
                    if (di or dk) and (i + di, k + dk) in vias:
                        found.append((("via", i, k), next(iter(nets)), "via"))
            if len(nets) > 1:
                found.append((("via", i, k), next(iter(nets)), "via"))
        return found

    def diagonal_faults(self, routes):
        faults = []
        for net, route in routes.items():
            for layer, i, k in route.nodes:
                for di in (-1, 1):
                    for dk in (-1, 1):
                        if (layer, i + di, k + dk) in route.nodes:
                            if (layer, i + di, k) not in route.nodes and (layer, i, k + dk) not in route.nodes:
                                faults.append((net, (layer, i, k)))
        return faults

    # ROUTING
    def route(self, nets, rail_nets):
        self.fixed = {}
        for net, row in rail_nets.items():
            for i in range(0, self.nodes + 1):
                self.fixed[("li", i, row)] = net
        for net, terminals in nets.items():
            for terminal in terminals:
                if terminal.choices[0].info.get("contact"):
                    for node in terminal.choices[0].nodes:
                        if self.fixed.get(node, net) != net:
                            raise RouteError(f"{net}: contact node {node} clashes with {self.fixed[node]}")
                        self.fixed[node] = net

        self.mark_licons()
        self.fixed_near = {}
        for node, owner in self.fixed.items():
            for near in self.neighbourhood(*node):
                self.fixed_near.setdefault(near, set()).add(owner)
        order = sorted(nets, key=lambda net: (net not in rail_nets, -len(nets[net]), net))
        self.reset_usage()
        self.history = {}
        self.present = PRESENT_START
        self.hard = False
        self.shuffle = random.Random(self.seed)
        routes = {}
        pad_licons = {}
        best = None

        def reroute(net):
            if net in routes:
                self.lift(net, routes[net], pad_licons)
            routes[net] = self.route_net(net, nets[net], rail_nets.get(net), pad_licons)
            self.lay(net, routes[net], pad_licons)

        def faults():
            return self.conflicts(routes) + [(node, net, "diagonal") for net, node in self.diagonal_faults(routes)]

        for iteration in range(ITERATIONS):
            for net in order:
                reroute(net)
            found = faults()
            if not found:
                self.finish(routes)
                self.iterations = iteration + 1
                return routes
            if best is None or len(found) < best[0]:
                best = (len(found), dict(routes))
            for node, net, other in found:
                self.history[node] = self.history.get(node, 0.0) + HISTORY_STEP
            self.present *= PRESENT_GROWTH
            crossing = sorted({net for _, net, _ in found} | {other for _, _, other in found if other in nets})
            rest = [net for net in order if net not in crossing]
            self.shuffle.shuffle(crossing)
            order = crossing + rest

        # RESTARTS
        # Route every net again in a shuffled order, refusing any node near
        # another net, with the history of the negotiation as the guide.
        self.hard = True
        worst_first = sorted(nets, key=lambda net: -sum(self.history.get(n, 0.0) for n in best[1][net].nodes))
        for attempt in range(RESTARTS):
            self.reset_usage()
            pad_licons = {}
            trial = {}
            sequence = [net for net in worst_first if net in rail_nets] + [net for net in worst_first if net not in rail_nets]
            if attempt:
                head = [net for net in sequence if net not in rail_nets]
                self.shuffle.shuffle(head)
                sequence = [net for net in sequence if net in rail_nets] + head
            try:
                for net in sequence:
                    trial[net] = self.route_net(net, nets[net], rail_nets.get(net), pad_licons)
                    self.lay(net, trial[net], pad_licons)
            except RouteError:
                continue
            routes = trial
            if not faults():
                self.finish(routes)
                self.iterations = ITERATIONS + attempt + 1
                self.hard = False
                return routes
        self.hard = False

        # REPAIR
        # Take the least crossed iteration and route its crossing nets again,
        # this time refusing any node near another net, in turn from each
        # crossing net.
        routes = dict(best[1])
        self.reset_usage()
        pad_licons = {}
        for net, route in routes.items():
            self.lay(net, route, pad_licons)
        self.hard = True
        for attempt in range(REPAIRS):
            found = faults()
            if not found:
                self.finish(routes)
                self.iterations = ITERATIONS + attempt
                self.hard = False
                return routes
            crossing = sorted({net for _, net, _ in found} | {other for _, _, other in found if other in nets})
            start = attempt % len(crossing)
            crossing = crossing[start:] + crossing[:start]
            if attempt >= REPAIRS // 2:
                # Second half: free the neighbourhood of each crossing too.
                spots = {(node[1], node[2]) for node, _, _ in found}
                near = sorted(net for net, route in routes.items() if net not in crossing and net not in rail_nets
                              and any(abs(i - x) <= REPAIR_REACH and abs(k - y) <= REPAIR_REACH
                                      for _, i, k in route.nodes for x, y in spots))
                crossing = crossing + near
            saved = {net: routes[net] for net in crossing}
            for net in crossing:
                self.lift(net, routes.pop(net), pad_licons)
            try:
                for net in crossing:
                    routes[net] = self.route_net(net, nets[net], rail_nets.get(net), pad_licons)
                    self.lay(net, routes[net], pad_licons)
            except RouteError:
                for net in crossing:
                    if net in routes:
                        self.lift(net, routes.pop(net), pad_licons)
                for net, route in saved.items():
                    routes[net] = route
                    self.lay(net, route, pad_licons)
        self.hard = False
        last = faults()
        nets_in_conflict = sorted({net for _, net, _ in last})
        raise RouteError(f"no routing after {ITERATIONS} iterations and {REPAIRS} repairs; "
                         f"nets still crossing: {', '.join(nets_in_conflict)}")

    def finish(self, routes):
        self.owner = {}
        for net, route in routes.items():
            for node in route.nodes:
                self.owner[node] = net
        self.vias = sorted(via for route in routes.values() for via in route.vias)
        self.pads = []
        self.pins = {}
        spans = {column: list(entries) for column, entries in self.poly.items()}
        for net, route in routes.items():
            for terminal, choice in route.taken:
                if terminal.poly is not None:
                    column, group = terminal.poly
                    spans[column] = [(g, s) for g, s in spans[column] if g is not group]
                    spans[column].append((group, choice.info["span"]))
                    self.pads.append((choice.info["pad"], choice.info["licon"], choice.info["stub"]))
                if terminal.pin:
                    layer, i, k = choice.nodes[0]
                    self.pins[net] = (i, k)
        self.poly = spans

    # RESULTS
    def owned(self):
        for (layer, i, k), net in sorted(self.owner.items()):
            yield layer, i, k, net

    def segments(self):
        owner = self.owner
        for (layer, i, k), net in sorted(owner.items()):
            for di, dk in ((1, 0), (0, 1)):
                if owner.get((layer, i + di, k + dk)) == net:
                    yield layer, (i, k), (i + di, k + dk)
